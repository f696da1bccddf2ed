include = "tests/cases/garbled.toml"
