* 100 ohm differential source behind an ideal balun, AC-coupled to the pins
* the resistors are noiseless so that .noise refers everything else to the emf
* 330 pF coupling, as in the application: the pins' dc moves at enable, and the coupling
* charges through about 100 ohm, so a larger value would hold the bias back for microseconds

.subckt diff_source emf inp inn
ebp ep 0 emf 0 0.5
ebn en 0 emf 0 -0.5
rsp ep sp 50 noisy=0
rsn en sn 50 noisy=0
csp sp inp 330p
csn sn inn 330p
.ends diff_source
