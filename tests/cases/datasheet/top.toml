[vars]
top = "frl_lsup_dcvs"
