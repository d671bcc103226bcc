* shaper1, extracted by Magic
.subckt shaper1 a vss
.ends
