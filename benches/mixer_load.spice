* passive mixer input stand-in: 1 kohm differential, 1 pF from each side

.subckt mixer_load outp outn vss
xrl outp outn vss rppd w=1u l=3.6u b=0 m=1
xclp outp vss cap_cmim w=25.8u l=25.8u m=1
xcln outn vss cap_cmim w=25.8u l=25.8u m=1
.ends mixer_load

* loop-through output into 100 ohm differential, AC-coupled
.subckt through_load ltp ltn vss
cltp ltp ltp_load 2n
cltn ltn ltn_load 2n
rltp ltp_load vss 50
rltn ltn_load vss 50
.ends through_load
