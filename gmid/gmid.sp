* gm/ID sweep of the kit's sg13_lv and sg13_hv MOS at typical, 27 C
* Each device is 10 um wide, one finger, bulk on its source. A gate sweep at fixed drain voltage gives
* ID, gm, gds, Cgg and the overlap capacitances; haydrive/gmid.py turns them into sizing tables.
* lv devices at |Vds| = 0.6 V (input-stage and output CS drain), hv at |Vds| = 1.5 V (cascode).
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 27

vgl gl 0 0
vdl dl 0 0.6
vgh gh 0 0
vdh dh 0 1.5
vgpl gpl 0 0
vdpl dpl 0 -0.6
vgph gph 0 0
vdph dph 0 -1.5

* lv nmos: L = 0.13 um (output CS), 0.2 um and 0.5 um (mirrors)
xn1 dl gl 0 0 sg13_lv_nmos w=10u l=0.13u
xn2 dl gl 0 0 sg13_lv_nmos w=10u l=0.2u
xn3 dl gl 0 0 sg13_lv_nmos w=10u l=0.5u
* hv nmos: L = 0.45 um (cascode, the kit's least), 0.6 um and 1.0 um
xh1 dh gh 0 0 sg13_hv_nmos w=10u l=0.45u
xh2 dh gh 0 0 sg13_hv_nmos w=10u l=0.6u
xh3 dh gh 0 0 sg13_hv_nmos w=10u l=1.0u
* pmos, drain and gate negative with respect to the grounded source
xp1 dpl gpl 0 0 sg13_lv_pmos w=10u l=0.13u
xp2 dpl gpl 0 0 sg13_lv_pmos w=10u l=0.5u
xq1 dph gph 0 0 sg13_hv_pmos w=10u l=0.45u
xq2 dph gph 0 0 sg13_hv_pmos w=10u l=1.0u

.control
set wr_singlescale
set wr_vecnames
* device quantities are kept over a sweep only where they are saved
foreach dev xn1 xn2 xn3
  save @n.{$dev}.nsg13_lv_nmos[ids] @n.{$dev}.nsg13_lv_nmos[gm] @n.{$dev}.nsg13_lv_nmos[gds] @n.{$dev}.nsg13_lv_nmos[cgg] @n.{$dev}.nsg13_lv_nmos[cgsol] @n.{$dev}.nsg13_lv_nmos[cgdol] @n.{$dev}.nsg13_lv_nmos[vth]
end
foreach dev xh1 xh2 xh3
  save @n.{$dev}.nsg13_hv_nmos[ids] @n.{$dev}.nsg13_hv_nmos[gm] @n.{$dev}.nsg13_hv_nmos[gds] @n.{$dev}.nsg13_hv_nmos[cgg] @n.{$dev}.nsg13_hv_nmos[cgsol] @n.{$dev}.nsg13_hv_nmos[cgdol] @n.{$dev}.nsg13_hv_nmos[vth]
end
foreach dev xp1 xp2
  save @n.{$dev}.nsg13_lv_pmos[ids] @n.{$dev}.nsg13_lv_pmos[gm] @n.{$dev}.nsg13_lv_pmos[gds] @n.{$dev}.nsg13_lv_pmos[cgg] @n.{$dev}.nsg13_lv_pmos[cgsol] @n.{$dev}.nsg13_lv_pmos[cgdol] @n.{$dev}.nsg13_lv_pmos[vth]
end
foreach dev xq1 xq2
  save @n.{$dev}.nsg13_hv_pmos[ids] @n.{$dev}.nsg13_hv_pmos[gm] @n.{$dev}.nsg13_hv_pmos[gds] @n.{$dev}.nsg13_hv_pmos[cgg] @n.{$dev}.nsg13_hv_pmos[cgsol] @n.{$dev}.nsg13_hv_pmos[cgdol] @n.{$dev}.nsg13_hv_pmos[vth]
end
dc vgl 0 1.2 0.01
foreach dev xn1 xn2 xn3
  let ids = @n.{$dev}.nsg13_lv_nmos[ids]
  let gm = @n.{$dev}.nsg13_lv_nmos[gm]
  let gds = @n.{$dev}.nsg13_lv_nmos[gds]
  let vth = @n.{$dev}.nsg13_lv_nmos[vth]
  let cgg = @n.{$dev}.nsg13_lv_nmos[cgg] + @n.{$dev}.nsg13_lv_nmos[cgsol] + @n.{$dev}.nsg13_lv_nmos[cgdol]
  wrdata {$dev}.dat ids gm gds cgg vth
end
dc vgh 0 3.0 0.025
foreach dev xh1 xh2 xh3
  let ids = @n.{$dev}.nsg13_hv_nmos[ids]
  let gm = @n.{$dev}.nsg13_hv_nmos[gm]
  let gds = @n.{$dev}.nsg13_hv_nmos[gds]
  let vth = @n.{$dev}.nsg13_hv_nmos[vth]
  let cgg = @n.{$dev}.nsg13_hv_nmos[cgg] + @n.{$dev}.nsg13_hv_nmos[cgsol] + @n.{$dev}.nsg13_hv_nmos[cgdol]
  wrdata {$dev}.dat ids gm gds cgg vth
end
dc vgpl 0 -1.2 -0.01
foreach dev xp1 xp2
  let ids = -@n.{$dev}.nsg13_lv_pmos[ids]
  let gm = @n.{$dev}.nsg13_lv_pmos[gm]
  let gds = @n.{$dev}.nsg13_lv_pmos[gds]
  let vth = @n.{$dev}.nsg13_lv_pmos[vth]
  let cgg = @n.{$dev}.nsg13_lv_pmos[cgg] + @n.{$dev}.nsg13_lv_pmos[cgsol] + @n.{$dev}.nsg13_lv_pmos[cgdol]
  wrdata {$dev}.dat ids gm gds cgg vth
end
dc vgph 0 -3.0 -0.025
foreach dev xq1 xq2
  let ids = -@n.{$dev}.nsg13_hv_pmos[ids]
  let gm = @n.{$dev}.nsg13_hv_pmos[gm]
  let gds = @n.{$dev}.nsg13_hv_pmos[gds]
  let vth = @n.{$dev}.nsg13_hv_pmos[vth]
  let cgg = @n.{$dev}.nsg13_hv_pmos[cgg] + @n.{$dev}.nsg13_hv_pmos[cgsol] + @n.{$dev}.nsg13_hv_pmos[cgdol]
  wrdata {$dev}.dat ids gm gds cgg vth
end
.endc
.end
