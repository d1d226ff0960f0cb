include = "signoff/laibex.toml"

# The project's four leaf cells and two more, each with a fake schematic here.
[library]
cells = ["laibex_ota", "laibex_bias", "laibex_pseudores", "laibex_input_cap", "laibex_settle_switch", "laibex_output_switch"]
schematic = "tests/cases/sizing/circuits/{cell}.spice"
