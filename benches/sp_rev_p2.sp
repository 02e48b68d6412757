Carotor S-parameters, reversed rotation, port 2 driven
.include ../circuit/carotor.sp
.param dir_level={vdd} drive1=0 drive2=1 drive3=0
.include package.inc
.include tones.inc
.include sparam.inc
.end
