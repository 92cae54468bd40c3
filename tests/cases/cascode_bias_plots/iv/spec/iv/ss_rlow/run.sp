* run at ss, 3.3 V, 27 C, res low, cap low
.temp 27
.end
