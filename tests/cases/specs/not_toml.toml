# Bad: not TOML.
this is a neuron, not a TOML table
vdd: 3.3 V
