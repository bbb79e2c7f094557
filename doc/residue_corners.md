# Residue error with mismatch at the extreme corners

Run of 2026-12-21 09:07 UTC on commit cd1b27f (with only doc/crossings.md changed beside it), by `signoff sim signoff/rajpipe.toml residue --corner ss_cold,ff_hot --samples 10 --out build/residue-corners`; it exited 0. The lines are signoff's own output, and its last line names the netlists.

```
residue ss_cold mismatch: error_mv=0.169..0.736(sigma 0.153), offset_mv=-12.696..18.308(sigma 9.04), worst_code=0..5(sigma 1.78), worst_input_mv=-497.5..127.5(sigma 188)
residue ff_hot mismatch: error_mv=0.218..0.546(sigma 0.103), offset_mv=-12.067..19.599(sigma 9.37), worst_code=1..6(sigma 1.56), worst_input_mv=-372.5..252.5(sigma 213)
row residue_error_mismatch, met on the schematic: 0.736 mV (at most 1.6) at ss_cold sample 9; 20 values from 0.169 to 0.736
Not a sign-off. Schematic of rajpipe_clocks, rajpipe_bias, rajpipe_ota, rajpipe_mdac; runs in build/residue-corners/spec
```
