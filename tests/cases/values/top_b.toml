[vars]
top = "frl_b"
