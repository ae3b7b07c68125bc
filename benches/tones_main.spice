* the iip3 and cancel benches' tones: 95 and 105 MHz at -25 dBm a tone over three 200 ns periods;
* the 80 ps step moves IIP3 by under 0.01 dB against 40 ps
.param pin_dbm=-25
.param f1=95e6
.param f2=105e6
.param tstep=80p
.param tstop=600n
