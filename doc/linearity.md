# INL and DNL of the model

Run of 2026-12-21 09:32 UTC on commit 834e39f, by `signoff sim signoff/rajpipe.toml model_linearity --corner tt --out build/linearity`; it exited 0. The lines are signoff's own output, and its last line names the netlists.

```
model_linearity tt: conversions=16640, dnl_max_lsb=0.094, inl_max_lsb=0.053, missing_codes=0
Not a sign-off. Schematic of rajpipe_bias, rajpipe_ota; runs in build/linearity/spec
```
