[library]
cells = ["frl_up_a", "frl_array"]
