# not TOML: a table header without its closing bracket
[[corner]
name = "tt"
