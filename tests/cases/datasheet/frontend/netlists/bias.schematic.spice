* bias
.subckt bias a vss
.ends
