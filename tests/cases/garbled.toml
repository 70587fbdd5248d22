# ------------------------------------------------------------------
# garbled.toml    configuration case that is not TOML
# ------------------------------------------------------------------

[library
cells = ["idv_mai3_1", "idv_maj3_1"
