# ------------------------------------------------------------------
# library.toml    configuration case with three cells built
# ------------------------------------------------------------------

[library]
cells = ["idv_mai3_1", "idv_maj3_1", "idv_tfilt_s_1"]

[[bench]]
name = "ring"
deck = "benches/ring.sp"

[[fault]]
patch = "tests/faults/flag_tied_to_a.patch"
fails = "logic"
