# Fixtures of the decoder writer

`tests/tcl/decoder.test` reads these instead of a Yosys run. They are written by hand in the form of `write_json`.

`good.json` holds the module `fixture` with the input `w[2:0]` and the output `d[11:6]`. Its ports and cells are listed out of order, so that the test sees the writer sort them.

| Output | Driven by |
|---|---|
| D6 | `$_AND_` of W0 and W1 |
| D7 | `$_OR_` of W1 and W2 |
| D8 | `$_NOT_` of W0 |
| D9 | the constant 1 |
| D10 | W2 directly |
| D11 | the constant 0 |

| File | Edit of `good.json` | Fails with |
|---|---|---|
| `garbled.json` | cut after line 40 | not valid JSON |
| `xor.json` | the `$_AND_` cell made `$_XOR_` | the cell type that is not modelled |

The test derives its other damaged inputs from `good.json` in a scratch folder.
