* supply, enable on, trim at mid code 4
vdd vdd 0 {vdd}
ven en 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
* lg low, the main mode
vlg lg 0 0
* lten low, the loop-through off
vlten lten 0 0
