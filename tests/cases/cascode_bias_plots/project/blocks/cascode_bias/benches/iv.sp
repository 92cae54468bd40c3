iv: case bench
.end
