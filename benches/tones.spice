* two tones at 95 and 105 MHz, pin_dbm each as available power from 100 ohm differential

.param pin_dbm=-25
.param tone={sqrt(8*100*1e-3*10**(pin_dbm/10))}
.param tstep=20p
.csparam tstep={tstep}

* the tones rise under a raised cosine over the first common period, because a sine switched on
* at full level leaves a decaying offset on every coupling capacitor (tau near 1 us)
.param tramp=200n
btone emf 0 v = {tone} * (time < tramp ? 0.5 - 0.5 * cos(pi * time / tramp) : 1)
+ * (sin(2 * pi * 95e6 * time) + sin(2 * pi * 105e6 * time))
