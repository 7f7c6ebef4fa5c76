* sweep: drive steps through the whole driver for gain, P1dB, AM-PM and HD2 (transient)
* The 100-ohm differential source steps its available power: 2 dB steps from -44 dBm (at least 3 dB
* below -20 dBm output at the highest-gain corner), 0.5 dB steps from -24 to -2 dBm (the top 12 dB
* below the input P1dB, which lies between -7.3 and -3.7 dBm over corners and ranges, and more),
* then 1 dB steps to +4 dBm (at least 7.7 dB past P1dB: the device-stress reading at 6 dB of
* overdrive). 61 steps of tdrive = 40 ns: each is held more than 5 gate-bias
* time constants (Rfeed*(Cc+Cg), under 7 ns) before the two 4-cycle windows at its end.
* The node `step` holds the step index (0, 1, ...), with 0.5 ns edges, for the extractor; the
* EMF amplitude follows it with the same edges. The post script (python3 -m haydrive.ampm) reads
* sweep.raw and prints gain_db, op1db_dbm, ampm_deg and hd2_dbc (rows op1db_hi, ampm_hi, ampm_lo
* and the stretch rows), with the input-stage drain and output-stage gate swings at P1dB (finding R3).
* The deck prints the peak Vds of the core devices over the sweep (finding R8). Parameter range_hi:
* 1 for RANGE=hi, 0 for RANGE=lo.
.include ../cells/haydrive.sp
xdut inp inn out en range vdd vddhv 0 haydrive
.include sweep_drive.inc
.end
