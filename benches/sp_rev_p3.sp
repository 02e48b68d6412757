Carotor S-parameters, reversed rotation, port 3 driven
.include ../circuit/carotor.sp
.param dir_level={vdd} drive1=0 drive2=0 drive3=1
.include package.inc
.include tones.inc
.include sparam.inc
.end
