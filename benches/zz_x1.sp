Carotor S-parameters, forward rotation, port 1 driven
.include ../circuit/carotor.sp
.param dir_level=0 drive1=1 drive2=0 drive3=0
.include package.inc
.include tones.inc
.include ../build/exp/sparam_x1.inc
.end
