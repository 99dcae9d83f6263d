# The runs behind spec/

spec/table.md and spec/values.csv (the pi network, the specification's rows and the project's own) and spec/tcoil/table.md and spec/tcoil/values.csv (the T-coil variant's own rows) are written by signoff and copied here by tools/results.py; this note is written by the same script.

The pi: made by `signoff run signoff/imapi.toml` at commit 1af69f4, every locked corner, verdict OPEN.

The T-coil variant: made by `signoff run signoff/imapi_tcoil.toml` at commit 1af69f4, every locked corner, verdict PASS.
