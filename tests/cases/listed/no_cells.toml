[vars]
top = "frl_up_a"
