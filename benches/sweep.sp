* sweep: gain, P1dB, AM-PM, HD2 and device peaks against drive, through the whole driver (transient)
.include ../cells/haydrive.sp
xdut inp inn out det detref en range vdd vddhv 0 haydrive
.include sweep_drive.inc
.end
