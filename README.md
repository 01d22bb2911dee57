# zante-pincap

zante-pincap characterises IHP SG13G2 standard cells with ngspice and writes its own Liberty
for them. For each input pin it measures the capacitance a driver sees, by integrating the
charge drawn from the start of the input ramp to its delay threshold for rising and falling
edges (2 Q50 / VDD), and it builds NLDM delay and
transition tables for every arc, driving the input with a gate-shaped edge taken from the
reference chain (`decks/input_edge.toml`), in which every receiver drives four gates of its own
so that the edge has no shoulder (doc/manual.rst, Input edge). Every number in the written library comes from the project's
own ngspice runs on the kit's transistor netlists. Beside the driver-facing C_ramp, each pin
gets its settled capacitance with the output switching (C_total) and with every net its
transistors drain into clamped (C_held), their difference (the Miller part), and small-signal
C-V curves against DC bias at 100 MHz. The shipped sg13g2_stdcell Liberty is read
for its header, pin functions and limits, and for the capacitances it is compared against.

The cells built at this release are sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor3_2,
sg13g2_a22oi_1, sg13g2_xnor2_1, sg13g2_buf_8, sg13g2_mux4_1 and the three-state buffer
sg13g2_ebufn_2 at the typical corner (typ_1p20V_25C). Pins whose side states time the output
differently get one `when` arc per group of states and an arc without `when` that holds the
slowest. The three-state output Z is measured with its driver off and written with its
`three_state` expression, its capacitance and its enable and disable arcs (doc/manual.rst,
Three-state outputs). Everything else the project is meant to build stands in `signoff/pending`
with its reason.

## Commands

On a fresh machine with Rust, ngspice, OpenSTA (`sta`), Yosys and `signoff` installed, and
`PDK_ROOT` set to the absolute path of the folder that holds `ihp-sg13g2` (`/opt/pdk` here), two
commands do everything:

| command | what it does |
|---|---|
| `cargo run --release --locked -- characterise` | the main job: builds `pincap` and characterises the whole library |
| `cargo test --release --locked` | the tests |

The first build fetches the crates named in `Cargo.lock` from the Rust package registry, so it needs
the network once. A relative `PDK_ROOT` is refused at start, because ngspice runs in worker folders of its own.
The kit is taken from `$PDK_ROOT/ihp-sg13g2`. The tool sets `PDK=ihp-sg13g2` for every ngspice
process, whatever the caller's environment holds.

| command | what it does |
|---|---|
| `cargo build --release --locked` | builds the `pincap` binary alone |
| `target/release/pincap characterise` | characterises every built cell on 2 workers (`--jobs N`; at 08bccda the six cells CI builds with `--sample` took 1,022 s on 2 cores and sg13g2_mux4_1 alone 2,033 s) and writes `build/lib/typ_1p20V_25C/zante_pincap_typ_1p20V_25C.lib`, the model tables in `build/models/typ_1p20V_25C/` (`states.csv`, `capacitance.csv`, `three_state.csv`, `held.csv`, `cv.csv` and C-V plots in `cv/`) and a report in `build/reports/` |
| `target/release/pincap verify` | compares the written capacitances, C_total, C_held, the Miller part, C_ramp after the opposite edge and the C-V curves with direct ngspice runs at points no table holds, and with the shipped library, and fails on a miss; `--leave-out` instead rewrites the library without each cell that misses and lists it in `misses.txt` with its error |
| `target/release/pincap findings` | after `verify`: one line per pin on how the shipped capacitance compares with the written one (to the delay threshold) and with C_ramp over the whole ramp, which the comparison and the action read, the value after the opposite edge, the load OpenSTA uses, the cause and an action, with error histograms, in `build/reports/` |
| `target/release/pincap edge` | simulates the reference chain (sg13g2_inv_1 driving four copies of itself, every receiver loaded by four more) and writes the input edge of the delay decks, `decks/input_edge.toml` (an edge with a shoulder is refused), which is committed and built into `pincap`; rebuild after it changes, and copy its points into `[models] waveform` of `signoff/pincap.toml` (a test compares them); `--chain light` writes the edge of a chain whose every stage drives one inverter and 10 um of Metal2, for the ring study, to `tests/cases/ring/input_edge_light_chain.toml` |
| `target/release/pincap ring --cell sg13g2_inv_1 --stages 11 --layer Metal2 --width 0.2 --length 50` | after `characterise`: predicts a ring oscillator's period from OpenSTA with the written and the shipped library (`--pin`, and `--tie B=1,C=0` for cells with more inputs) and runs the closed ring in ngspice; `--rings tests/cases/rings.toml` runs the CI rings and fails when a prediction from the written library misses the ngspice ring by more than 10 percent, `--leave-out` instead takes that ring's arcs out of the library and lists them in `misses.txt`, and `--study` times every ring with other definitions of the written capacitance and with libraries of another input edge (`--edge-library NAME=PATH`); tables in `build/reports/` |
| `target/release/pincap wire --layer Metal2 --width 0.2 --length 50` | prints a metal segment's plate, fringe and total capacitance and its resistance, from the kit's Magic extraction rules |
| `cargo test --release --locked` | the tests |
| `bash .ci/run` | what CI runs: build, tests, characterisation, the own checks, the ring gate and the sign-off |

Simulation results are cached in `build/cache`, so a second `characterise` with unchanged decks
and models takes seconds. `--cells A,B` characterises chosen cells into `build/cells/A+B/`,
never over the whole library, and `verify --cells A,B` and `findings --cells A,B` check that run.
One run may use a build folder and the chosen-cell folders under it at a time, `--jobs` may not
exceed the cores, and Ctrl-C or SIGTERM ends the running ngspice or OpenSTA before pincap exits
with status 1. `characterise` first checks that ngspice and `sta` run. Every run ends with the
list of files it wrote, and `pincap help COMMAND` describes each option.

## Sign-off

The project needs the `signoff` command installed on the machine. CI runs
`signoff run signoff/pincap.toml` whole on what it has just built. Only a run whose last line is
`SIGNOFF PASS` is signed off. While `signoff/pending` holds rows the verdict is
`SIGNOFF OPEN`, and no release is made.

`signoff/pincap.limits.toml` is a copy of the specification's locked limits and is never edited
here.

## Figures

The figures below come from `bash .ci/run` on a clean clone of commit 2b64cc3 on 2 cores at
typ_1p20V_25C (HOME empty), which characterises the fixed CI sample (every built cell but
sg13g2_mux4_1) and ends with the sign-off. Rows on the whole library come from earlier runs, as
the row says. Earlier releases' figures are in doc/manual.rst (Figures).

| figure | value |
|---|---|
| reference point (sg13g2_inv_1 driving four copies, every receiver loaded) | 0.0664 ns rising, 0.0567 ns falling, 15.0 fF |
| characterisation time on 2 workers | CI sample 662 s; sg13g2_ebufn_2 alone 196 s with an empty cache (2b64cc3, its TE_B tables with A high at 17x16 and 10x15); sg13g2_mux4_1 alone 1,021 s beside other runs (doc/manual.rst, Characterisation time) |
| .ci/run in all | 1,655 s (tests 434 s, characterise 662 s, verify 176 s, findings 4 s, ring 77 s, sign-off 233 s) |
| delay and transition tables written | 50 of 50 in the CI sample, 22 of 22 for sg13g2_mux4_1 (whole library at cd0f7ad) |
| written capacitance of sg13g2_ebufn_2 Z with the driver off | 3.718 fF rising, 4.100 fF falling (shipped 4.50 and 7.40 fF) |
| worst direct-run error of a written rise or fall capacitance | 0.19 percent |
| worst direct-run error of C_ramp at the unseen points | 1.74 percent (CI sample and whole library, sg13g2_inv_1 A) |
| enable and disable delays of sg13g2_ebufn_2 against a separate testbench | enable 78.74 against 78.73 ps (A low) and 43.99 against 43.99 ps (A high); disable 84.47 against 84.47 ps (A low) and 40.40 against 40.40 ps (A high) |
| worst direct-run error of C_total, C_held and the Miller part | 0.15 percent, 0.15 percent, 0.12 of the bound |
| worst direct-run error of C_ramp after the opposite edge | 0.20 percent (108 states; 492 states of the whole library) |
| largest C_ramp difference after the opposite edge | -6.3 percent, sg13g2_nor3_2 C falling with A=1 and B=0; the findings' history cause fires on no pin |
| worst direct-run error of a C-V curve at an unseen bias | 2.97 percent (sg13g2_ebufn_2 TE_B with A high, free curve at 0.8599 V, 0.59 of the bound) |
| median error of the written capacitances against the shipped ones (pincap verify, input pins) | 16.2 percent (CI sample), 19.9 percent (whole library at cd0f7ad, without sg13g2_ebufn_2) |
| findings median shipped error, against C_ramp over the whole ramp and against the written value | 8.9 and 16.8 percent (CI sample, 32 pin edges with Z); 7.6 and 19.9 percent (whole library at cd0f7ad, without sg13g2_ebufn_2) |
| ring periods from the written library against the closed ngspice ring | 12 of 12 within 10 percent, worst -7.55 percent (sg13g2_nor3_2 through C), from `pincap ring --rings tests/cases/rings.toml --leave-out` at bec1491 on the CI sample's library; reports/ring.txt |
| sign-off | SIGNOFF OPEN on the pending rows only (liberty open on sg13g2_mux4_1 and the two corners): arcs 248 of 248 (sg13g2_ebufn_2 A to Z and both its enable arcs among them; the sign-off does not simulate disable arcs and compares no pin capacitance, whose definition is declared), kit median 3.81 percent, logic 7 of 7, rebuilt 1 of 1, faults 5 of 5 |

`pincap characterise --sample` builds the CI sample and `pincap characterise` the whole library.
`pincap verify` reads both point files, `tests/cases/unseen_points.toml` and
`tests/cases/unseen_points_mux4.toml`, and runs the points of the cells the library holds.

The reference manual is `doc/manual.rst`, and the design review table is `doc/design_review.rst`.
