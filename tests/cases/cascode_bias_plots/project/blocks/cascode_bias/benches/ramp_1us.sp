ramp_1us: case bench
.end
