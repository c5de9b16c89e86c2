# The drawn prescaler's configuration, rows only, for the datasheet and record tests
include = "signoff/prescaler.limits.toml"
