* 100 ohm differential source behind an ideal balun, AC-coupled to the pins
* the resistors are noiseless so that .noise refers everything else to the emf

.subckt diff_source emf inp inn
ebp ep 0 emf 0 0.5
ebn en 0 emf 0 -0.5
rsp ep sp 50 noisy=0
rsn en sn 50 noisy=0
csp sp inp 10n
csn sn inn 10n
.ends diff_source
