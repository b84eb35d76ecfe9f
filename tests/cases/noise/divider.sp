Noise known answers: 50 Ohm source into a 50 Ohm stage, noisy or not
* divider.raw: both resistors noisy; quiet.raw: rstage noiseless, so ngspice leaves it out
vsource in 0 dc 0 ac 1
rsource in out 50
rstage out 0 50

.control
set filetype=ascii
noise v(out) vsource lin 1 5.22e9 5.22e9 1
write divider.raw
alter rstage noisy=0
noise v(out) vsource lin 1 5.22e9 5.22e9 1
write quiet.raw
.endc
.end
