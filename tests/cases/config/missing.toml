include = ["tests/cases/config/absent.toml"]
