# ----------------------------------------------------------------------------
# corner_tt_1p20V_25C.toml: the typical corner alone
# ----------------------------------------------------------------------------
[[corner]]
name    = "tt_1p20V_25C"
process = "tt"
vdd     = 1.20
temp    = 25
