Carotor S-parameters, reversed rotation, port 1 driven
.include ../circuit/carotor.sp
.param dir_level={vdd} drive1=1 drive2=0 drive3=0
.include package.inc
.include tones.inc
.include sparam.inc
.end
