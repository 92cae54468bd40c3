* run at fs, 3.3 V, 27 C, res high, cap high
.temp 27
.end
