Carotor S-parameters, forward rotation, port 3 driven
.include ../circuit/carotor.sp
.param dir_level=0 drive1=0 drive2=0 drive3=1
.include package.inc
.include tones.inc
.include sparam.inc
.end
