[vars]
top = "frl_a"
