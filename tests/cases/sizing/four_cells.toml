include = "signoff/laibex.toml"

# The four leaf cells of the fake circuit set, without the switch cells.
[library]
cells = ["laibex_ota", "laibex_bias", "laibex_pseudores", "laibex_input_cap"]
schematic = "tests/cases/sizing/circuits/{cell}.spice"
