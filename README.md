# stackleak

stackleak characterises the standby leakage of IHP SG13G2 standard cells with the transistor-stack method of "Gate Leakage Reduction for Scaled Devices Using Transistor Stacking" (Section III.A). Each device type of a cell is swept once in ngspice into a table of terminal currents. Kirchhoff's current law is then solved at every internal net of the cell for every input state, and the result is written as Liberty with one `leakage_power` group per state. Every state is proved against a direct ngspice operating point of the kit's own cell netlist before a library is written.

## Flow

| step | module | output |
|---|---|---|
| read the kit cell netlist | `stackleak/netlist.py` | cells, devices, device types |
| sweep each device type (`decks/device_sweep.sp`) | `stackleak/tables.py` | `build/tables/CORNER/CODE/TYPE.npz` |
| solve KCL per state, and trace the leakage to its sinks | `stackleak/stack.py`, `stackleak/split.py` | `build/results/CORNER/CELL.json` (schema in `stackleak/results.py`) |
| integrate the node charge after every input change, and measure t90 | `stackleak/settle.py`, `stackleak/waveform.py` | `build/results/CORNER/settling/stack/CELL.json` |
| run each state in ngspice (`decks/cell_states.sp`) and compare | `stackleak/proof.py` | `build/reports/proof_CORNER.md` |
| run each input change in ngspice (`decks/cell_settling.sp`) and compare | `stackleak/settle_proof.py` | `build/reports/settling_CORNER.md` and `.csv` |
| write Liberty | `stackleak/liberty.py` | `build/lib/stackleak_sg13g2_CORNER.lib` |
| play every state of the library through OpenSTA (`sta/playback.tcl`) and compare with the ngspice states | `stackleak/playback.py` | `build/reports/playback_CORNER.md` |
| pair every state with the kit's shipped `leakage_power` and take the median error | `stackleak/kit.py` | `build/reports/kit_CORNER.md`, `.csv` and `.svg` |
| report each state's parts, gate ratio and rank | `stackleak/leakage.py` | `build/reports/leakage_CORNER.md` and `.csv` |
| map the comparator onto the corner's cells (`synth/cmp4.ys`), sum its leakage in every vector and search for the least | `stackleak/block.py`, `stackleak/search.py` | `build/cmp4/CORNER/`, `build/results/CORNER/cmp4.json` |
| run each vector of the flat block in ngspice (`decks/block_vectors.sp`) and compare | `stackleak/block_proof.py` | `build/reports/cmp4_CORNER.md` and `.csv` |
| search the comparator at 16 and 32 bits beside a random search | `stackleak/scale.py` | `build/reports/cmp4_scale.md` |

The characterised cells and corners are the committed list in `stackleak.toml`. At present that is sg13g2_nand3_1, nor4_2, a21oi_1, o21ai_1, mux2_1, xor2_1, inv_1, buf_1 and nand2_1 at both corners of the plan:

| corner | models | VDD | temperature | kit table compared |
|---|---|---|---|---|
| tt_1p20V_27C | mos_tt | 1.20 V | 27 °C | typ_1p20V_25C, 2 °C apart |
| ss_1p08V_125C | mos_ss | 1.08 V | 125 °C | slow_1p08V_125C |

Each corner's library also holds `cmp4`, the 4-bit comparator of `blocks/cmp4/cmp4.v` mapped by Yosys onto those cells, with its leakage in each of its 256 standby vectors and its least-leakage vector found by branch and bound.

Everything else the specification asks for is listed in `signoff/pending`. The table store is described in `doc/tables.rst`, the leakage parts in `doc/components.rst`, the proof and the Liberty playback in `doc/proof.rst`, the settling times in `doc/settling.rst`, the comparison with the kit's leakage in `doc/kit.rst` and the comparator macro in `doc/macro.rst`.

The committed `reports/` hold, per corner, the proof report, the leakage report, the settling report, the playback report, the kit comparison, the comparator report, the off-grid error of the device tables (`make table-study`) and the speed report (`make bench`), and once the comparator search at larger widths. The kit comparison gives the median error against the kit's shipped leakage, which must be at most 40 %, with a histogram of the errors. Its CSV (`reports/kit_CORNER.csv`) has the header `cell,when,stackleak_pW,kit_pW,error_pct`. The leakage CSV (`reports/leakage_CORNER.csv`) is meant as reference data for power tools: one row per state under the header `cell,when,total_pW,channel_pA,igs_pA,igd_pA,igb_pA,junction_pA,gate_ratio,rank` and nothing else, so that a plain CSV reader takes it. The last line of the Markdown report beside it names the command and commit that wrote both.

## Set-up

The machine needs ngspice 45 with the kit's PSP 103 OSDI models, the ihp-sg13g2 kit under `PDK_ROOT`, OpenSTA (`sta`), Yosys, Python 3.11 and gcc. The kit's Liberty tables are read by our own small reader in `stackleak/kit.py` rather than by the liberty-parser package, because that package is GPL-licensed and the comparison needs only cells, pins, functions and `leakage_power` groups. On a fresh machine:

```
make lib      # tables, state solve, state proof and Liberty for the characterised corners
make test     # tables first, then pytest
```

Both create `.venv` with the pinned packages of `pyproject.toml` on first use. Without `PDK_ROOT`, or with no ihp-sg13g2 under it, each stops at once with one line that names it.

| target | what it does |
|---|---|
| `make tables` | sweeps every missing device table, with one progress line as each table starts and ends |
| `make solve` | tables, then the stack solve of every state |
| `make block` | solve, then the comparator's mapping, macro results, least-leakage search, flat netlist and LEF abstract under `build/cmp4/` |
| `make lib` | solve, the state proof without the reference self-check, the block step, Liberty with `cmp4` under `build/lib/` and the leakage report under `build/reports/` |
| `make settle` | tables, then the transient of every single-input change of every state (and the extra changes of `stackleak.toml`) |
| `make proof` | the state proof with the reference self-check, the block proof with its self-check, the settling proof with its self-check, the playback and the kit comparison, reports under `build/` |
| `make proof-block` | the block proof alone, the command of the `pin_order_reversed` fault |
| `make proof-states` | the state proof without the self-check, the command of the `nand3_long_device` fault |
| `make playback` | OpenSTA plays every state of the built library against the ngspice states of the last proof, the command of the `inverted_when` fault |
| `make kit` | the comparison of the built library with the kit's shipped leakage |
| `make lib-update` | `make lib`, then copies the Liberty to `lib/` |
| `make report-update` | `make lib`, `make settle`, `make proof` and `make table-study`, then copies the proof, leakage, settling, playback, kit, comparator, off-grid study and speed reports to `reports/`, and fails without copying any where one is not built (the speed report comes from an earlier `make bench`) |
| `make table-study` | tables, then each table of one NMOS and one PMOS type (those of sg13g2_nand3_1) against an ngspice sweep of 2,000 random points, report under `build/reports/` |
| `make bench` | builds every table of the corner again under `build/bench/`, and times the tables, the solve against the state proof's operating points and the settling model against the settling proof's transients, into `build/reports/speed_CORNER.md` (with `SETTLING=sample` only the committed sample of changes, into `build/bench/`). A full run at tt_1p20V_27C took 33 minutes of CPU at c7227c4, 25 of them in the ngspice transients and 7 in the tables |
| `make scale` | `make block`, then the search on the comparator at 16 and 32 bits (16 minutes of CPU at 4d8631f, with the random search) |
| `make scale-update` | `make scale`, then copies its report to `reports/` |
| `make test` | tables, then pytest |

`make proof` proves every change that `make settle` ran and all 256 vectors of the comparator. With `SETTLING=sample` it proves only the committed sample of changes in `stackleak.toml` (at least nand3_1 111 to 000 and 000 to 100, the a21oi_1 edge of case S1, one xor2_1 edge whose inner net goes past VDD and one change of every other cell), and with `VECTORS=sample` only the committed sample of vectors (the least-leakage vector of each corner and six others), which is what CI runs.

The comparator CSV (`reports/cmp4_CORNER.csv`) holds one row per vector under the header `vector,when,macro_pW,ngspice_pW,error_pct`, with the ngspice figure where the vector was proved.

The settling CSV (`reports/settling_CORNER.csv`) holds one row per figure under the header `cell,input,from,to,net,dc_before_V,dc_after_V,peak_V,t90_s,slope_s_per_V`, where `input` names the inputs that change, joined by `+`. A net whose peak departure from its final DC value stays under 10 mV has no row. It holds the header and rows only, and the last line of the Markdown report beside it names the command and commit.

Only the update targets (`lib-update`, `report-update` and `scale-update`) write outside `build/`, so a build leaves `git status` clean. `-j` defaults to the number of cores, and each ngspice session runs one thread. Every command exits with 0 when all passed, 1 on a proof miss and 2 on an input or tool error or a crash.

The device tables take 125 MiB under `build/tables/` for the nine types of tt_1p20V_27C (13.5 to 14.3 MiB each, 348,133 grid points) and 116 MiB for those of ss_1p08V_125C (12.7 to 12.9 MiB each, 315,875 grid points), from `make tables` at commit c7227c4. Each type takes one ngspice session. A table takes 43 to 47 s of CPU at tt in `make bench` at c7227c4, about twice the plan's 20 s, which is not met yet (`doc/design_review.rst`, T3). Every ngspice run keeps its folder under `build/runs/`, where the settling proof keeps the raw files of a change only where it missed or its run failed (a proof of every change at tt_1p20V_27C had left 1,004 of them, 494 MiB). A table left by older code is removed when the tables of its corner are next built.

The solvers evaluate the device tables in a small C kernel, `stackleak/kernel.c`, which gcc compiles at first use into `build/kernel/` and Python loads through ctypes; without gcc, or where the build fails, the first solve stops with an error that names it. One call evaluates every device of a cell. C was chosen over numba 0.68 on measurements of the nand3_1 at tt: the C kernel takes 28 us of CPU a cell call with its Python around it, where numba spent as much on passing the tables' arrays to an empty function; gcc builds the kernel in 2 s once a build folder, where numba compiled a part of it in 9 s in every process without its cache; and numba would add 208 MB to the venv. With it the settling model takes 0.24 s of CPU a change at tt, 0.027 of the ngspice references (`doc/tables.rst`, Evaluation).

## Sign-off

The project needs the `signoff` command on the machine. It is the project's sign-off:

```
signoff run signoff/stackleak.toml
```

It re-simulates the written library, compares the committed `lib/` copy with a fresh build, and plants the faults under `tests/faults/`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

signoff simulates `cmp4` on the flat netlist that `make block` writes and reads its LEF abstract. Its logic and leakage runs of `cmp4` end with no data, because its decks name the outputs in an ngspice `wrdata` line where `lt`, `eq` and `gt` are read as comparison operators. Those two items stand in `signoff/pending` as `tool:` rows, and the block proof and the playback stand in for them.

## CI

`.ci/run` installs what it uses, then runs `make venv`, `make test`, `make lib`, `make settle`, `make proof SETTLING=sample VECTORS=sample` and `signoff run signoff/stackleak.toml`, every step at both corners. The state proof, the block proof, the settling proof, the playback and the kit median are accuracy gates, so a miss in any of them fails `make proof` and CI. It prints `signoff/pending`, and ends on the signoff verdict line, followed by its own reason where it fails: a failed step, a tracked file changed by the build, an accuracy check in `signoff/pending` whose reason does not start with `tool:`, or a signoff FAIL or ERROR.
