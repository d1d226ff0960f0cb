* The cells of bench injection
* laibex_input_cap
* laibex_settle_switch
