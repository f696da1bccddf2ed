include = "tests/cases/config/top.toml"

[vars]
top = "frl_up_b"
