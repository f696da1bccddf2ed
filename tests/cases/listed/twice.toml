[library]
cells = ["frl_up_a"]
