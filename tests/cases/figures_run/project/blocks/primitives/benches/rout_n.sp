* rout_n  case bench of the figures test, hashed and never simulated
.end
