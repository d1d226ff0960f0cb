* The cells of bench headroom
* laibex_ota, extracted by Magic
* laibex_bias
