[library]
cells = ["frl_up_b"]
