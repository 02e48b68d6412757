* Three tones on each driven port, each of tone_dbm available power
* At ff_hot the loss moves by at most 0.03 dB with tones 10 dB lower (tone_level), so these are
* small-signal figures.
.param tone_dbm=-30
.param tone={sqrt(0.4*pow(10, tone_dbm/10))}
Vtone1a src1a 0 sin(0 {tone*drive1} 30meg)
Vtone1b src1b src1a sin(0 {tone*drive1} 210meg)
Vtone1c src1 src1b sin(0 {tone*drive1} 390meg)
Vtone2a src2a 0 sin(0 {tone*drive2} 30meg)
Vtone2b src2b src2a sin(0 {tone*drive2} 210meg)
Vtone2c src2 src2b sin(0 {tone*drive2} 390meg)
Vtone3a src3a 0 sin(0 {tone*drive3} 30meg)
Vtone3b src3b src3a sin(0 {tone*drive3} 210meg)
Vtone3c src3 src3b sin(0 {tone*drive3} 390meg)
