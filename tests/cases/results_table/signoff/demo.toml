include = ["signoff/demo.limits.toml", "signoff/own.toml"]
name = "demo"
