# coarse_decoder: Table III decoder and its XSPICE model

The coarse decoder turns the 4-bit coarse word W[3:0] into the six leg selects D[11:6] of CM1 and CM3, following Table III of *A Versatile Digitally Controlled Continuous-Time Filter Structure with Wide-Range and Fine Resolution Capability* (the filter paper). It is not part of the analog cell. In silicon it is synthesised logic in the 1.8 V domain, and the level shifters of the PTA take its outputs. It is written once in Verilog, `rtl/coarse_decoder.v`, and every bench drives the PTA through an XSPICE gate model that is generated from that file, so a change to the Verilog reaches every bench.

## Words

Word `c` gives the mirror gain `r^(c-10)`. Words 11 to 15 give the top gain, so an out-of-range word never turns the cell off.

| Word | D11..D6 | Word | D11..D6 |
|---|---|---|---|
| 0 | 000001 | 6 | 001111 |
| 1 | 000010 | 7 | 010000 |
| 2 | 000011 | 8 | 011111 |
| 3 | 000100 | 9 | 100000 |
| 4 | 000111 | 10 | 111111 |
| 5 | 001000 | 11 to 15 | 111111 |

## Ports

The model is the subcircuit `coarse_decoder` in `models/coarse_decoder.spice`.

| Port | Direction | Level | Use |
|---|---|---|---|
| W0 to W3 | input | DVDD logic, switching between 0.45 and 0.55 of `dvdd` | coarse word, W0 the least significant bit |
| D6 to D11 | output | 0 or `dvdd` | leg selects, to the level shifters |
| DVDD | supply | 1.62 to 1.98 V | logic supply, and the source of any constant output |
| VSS | ground | 0 V | reference of every input and output |

Each input is read by an `adc_bridge` with no load on the node. Each output is an ideal `dac_bridge` source between its pin and VSS. The gates (`d_and`, `d_or`, `d_inverter`) and the bridges all have delays of 100 ps, which only a transient run sees. A word bit between 0.45 and 0.55 of `dvdd` is unknown, and an output whose value depends on that bit then sits at `dvdd/2`.

The output level follows the global parameter `dvdd` of the bench, not the DVDD node, because the levels of a `dac_bridge` are model parameters. ngspice 45 substitutes a parameter expression into them but cannot take them from a node voltage. The model has no parameter of its own, so it takes the `dvdd` that sign-off sets at each corner (1.8 V at tt, 1.62 V at ss, 1.98 V at ff). A deck without `.param dvdd` stops with `Undefined parameter [dvdd]`, which is intended. Feed the DVDD node from the same `{dvdd}`.

`d_cosim` is not used, because its outputs stay at 0 in `.op`, `.dc` and `.ac` in ngspice 45 (the design review record, row R1). The native XSPICE gates of the model evaluate in all three.

## Use in a bench

Sign-off adds the model to every run through `include` in the `[spice]` table of `signoff/dewgm.toml`, so a deck under `benches/` instantiates `coarse_decoder` without including the file. Word 5, for example, is driven as follows:

```
vw0 w0 0 {dvdd}
vw1 w1 0 0
vw2 w2 0 {dvdd}
vw3 w3 0 0
vdvdd dvdd 0 {dvdd}
xdecoder w0 w1 w2 w3 d6 d7 d8 d9 d10 d11 dvdd 0 coarse_decoder
```

To step the word inside `.control`, alter the four sources to `0` or the value of `dvdd` (read into the control block with `.csparam`) and rerun, as `benches/decoderop.sp` does.

## Flow

The Verilog is a single `case` on the word. Four steps take it to the model:

| Step | Tool | Input | Output |
|---|---|---|---|
| test | Icarus (`iverilog -g2005`, `vvp`) | `rtl/coarse_decoder.v`, `rtl/coarse_decoder_tb.v` | `build/decoder/table.txt`, one word and pattern a line |
| map | Yosys | `rtl/coarse_decoder.ys` | `build/decoder/coarse_decoder.json` |
| write | `dewgm decoder` | the Yosys JSON | `build/rebuilt/models/coarse_decoder.spice` |
| compare | sign-off | the rebuilt model | `models/coarse_decoder.spice`, byte for byte |

The testbench checks all 16 words against Table III written out in the testbench, prints one line a word and a count line, and ends with `$fatal` on any mismatch. The table file is kept only when every word passes.

The Yosys script synthesises and flattens the module and maps it with `abc -g AND,OR` to two-input AND and OR gates and inverters. It stops with an assertion when any other cell is left. The decoder maps to 12 AND, 12 OR and 4 NOT gates.

`dewgm decoder` reads the JSON with tcllib's `json` package and writes one bridge for every port bit and one gate for every cell, sorted by net, so that a rebuild is byte-identical. A constant output is taken from DVDD through its own bridge (and an inverter for 0), and an output that copies an input reads the input's bridge. The writer refuses, with a message that names the cause, a file that is missing or is not JSON, more than one module, a cell other than `$_AND_`, `$_OR_` and `$_NOT_` (a `$_BUF_` included), a pin of the wrong width, an undefined bit (`x` or `z`), a net without a driver or with two, an `inout` port and a port whose SPICE name is taken.

## Rebuilding

`make decoder`, which is part of `make`, runs all three steps into `build/`. `make test-decoder` reruns the testbench alone. After you change the Verilog, refresh the committed model and commit it with the Verilog:

```
make decoder
./dewgm decoder
```

`./dewgm decoder` writes `models/coarse_decoder.spice` from `build/decoder/coarse_decoder.json`. Give `--json FILE` and `--out FILE` to read or write elsewhere.

## Check of the model

`benches/decoderop.sp` runs `.op` for each of the 16 words and prints every output as `w5_d9 = 1.8`. `tools/decoder_check.py` adds `.param dvdd` and the model to the bench, runs ngspice with one thread in its own folder at each DVDD, and compares the levels with the Icarus table. A level within 0.1 `dvdd` of DVDD reads as 1 and one within 0.1 `dvdd` of 0 V as 0. Any other level, a missing or repeated figure, a failed run and a missing table are all failures. `python3 -m pytest tests/python/test_decoder.py` runs the same check together with the testbench, the rebuild and the writer's refusals.

`make decoder` followed by `python3 tools/decoder_check.py` gave:

| DVDD | Words as Icarus | Outputs at DVDD | Outputs at 0 V | Other levels |
|---|---|---|---|---|
| 1.62 V | 16 of 16 | 56, exactly 1.62 V | 40, exactly 0 V | none |
| 1.8 V | 16 of 16 | 56, exactly 1.8 V | 40, exactly 0 V | none |
| 1.98 V | 16 of 16 | 56, exactly 1.98 V | 40, exactly 0 V | none |

The check catches a swapped pair of outputs. With D9 and D10 exchanged in the model, words 5, 6 and 7 fail with six wrong levels, as the test shows.
