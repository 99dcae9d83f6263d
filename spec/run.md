# The run behind spec/table.md and spec/values.csv

Both files are written by signoff and copied here by tools/results.py; this note is written by the same script.

Made by `signoff run signoff/imapi.toml` at commit 3bc5e71 (with uncommitted changes), every locked corner, verdict PASS.
