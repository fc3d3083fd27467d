* buffer around the drawn core
.subckt buffer inp pad vdd vss
xcore inp pad out vdd vss
+ core
.ends
