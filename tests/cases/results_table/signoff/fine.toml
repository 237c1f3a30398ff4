include = "signoff/fine.limits.toml"
name = "fine"
