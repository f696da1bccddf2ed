include = "tests/cases/config/itself.toml"
