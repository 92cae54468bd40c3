# ----------------------------------------------------------------------------------------------
# figures_run.toml  case configuration of the figures test
# ----------------------------------------------------------------------------------------------
kind = "analog"
kit = "sky130"
