* run at tt, 3.3 V, 27 C
.temp 27
.end
