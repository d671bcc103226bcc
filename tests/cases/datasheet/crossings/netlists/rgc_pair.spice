* rgc_pair, extracted by Magic
.subckt rgc_pair in out vss
.ends
