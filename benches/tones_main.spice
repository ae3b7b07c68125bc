* the iip3 and cancel benches' tones: 95 and 105 MHz at -25 dBm a tone over five 200 ns periods, because
* at ff_hot, where the cancelling pair's current is lowest, the gates settle too slowly for three;
* the 80 ps step moves IIP3 by under 0.01 dB against 40 ps
.param pin_dbm=-25
.param f1=95e6
.param f2=105e6
.param tstep=80p
.param tstop=1000n
