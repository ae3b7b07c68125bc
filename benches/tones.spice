* two tones at f1 and f2, pin_dbm each as available power from 100 ohm differential;
* the deck sets pin_dbm, f1, f2, tstep and tstop before it includes this file

.param tone={sqrt(8*100*1e-3*10**(pin_dbm/10))}
.csparam tstep={tstep}
.csparam tstop={tstop}

* the tones rise under a raised cosine over the first 200 ns, because a sine switched on
* at full level leaves a decaying offset on every coupling capacitor (tau near 1 us)
.param tramp=200n
btone emf 0 v = {tone} * (time < tramp ? 0.5 - 0.5 * cos(pi * time / tramp) : 1)
+ * (sin(2 * pi * {f1} * time) + sin(2 * pi * {f2} * time))
