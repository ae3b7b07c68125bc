* rigtune top level

.subckt rigtune inp inn outp outn ltp ltn en lg lten trim2 trim1 trim0 vdd vss
xmatch inp inn yp yn vbp2 win winb vdd vss lna_match
xcancel inp inn yp yn inp inn outp outn vbn3 vbp5 vbn4 lg win winb vdd vss lna_cancel
xthrough inp inn yp yn ltp ltn vbn3 vbp5 vbn4 lten vdd vss lna_through
xbias en trim0 trim1 trim2 ibp2 ibn3 vbn4 ibota vdd vss bias_ref
xreplica ibp2 ibn3 vbn4 ibota en vbp2 vbn3 vbp5 vbp5 win winb vdd vss replica_cm
.ends rigtune
