# stackleak

stackleak characterises the standby leakage of IHP SG13G2 standard cells with the transistor-stack method of "Gate Leakage Reduction for Scaled Devices Using Transistor Stacking" (Section III.A). Each device type of a cell is swept once in ngspice into a table of terminal currents. Kirchhoff's current law is then solved at every internal net of the cell for every input state, and the result is written as Liberty with one `leakage_power` group per state. Every state is proved against a direct ngspice operating point of the kit's own cell netlist before a library is written.

## Flow

| step | module | output |
|---|---|---|
| read the kit cell netlist | `stackleak/netlist.py` | cells, devices, device types |
| sweep each device type (`decks/device_sweep.sp`) | `stackleak/tables.py` | `build/tables/CORNER/*.npz` |
| solve KCL per state | `stackleak/stack.py` | `build/results/CORNER/CELL.json` |
| run each state in ngspice (`decks/cell_states.sp`) and compare | `stackleak/proof.py` | `reports/proof_CORNER.md` |
| write Liberty | `stackleak/liberty.py` | `build/lib/stackleak_sg13g2_CORNER.lib` |

The characterised cells and corners are the committed list in `stackleak.toml`. At present that is sg13g2_nand3_1 and sg13g2_nor4_2 at tt_1p20V_27C (mos_tt, 1.20 V, 27 °C). Everything else the specification asks for is listed in `signoff/pending`.

## Set-up

The machine needs ngspice 45 with the kit's PSP 103 OSDI models, the ihp-sg13g2 kit under `PDK_ROOT`, OpenSTA (`sta`), Yosys and Python 3.11. On a fresh machine:

```
make lib      # tables, state solve, state proof and Liberty for the characterised corners
make test     # pytest
```

Both create `.venv` with the pinned packages of `pyproject.toml` on first use. `make proof` runs the full proof with the reference self-check and writes `reports/proof_CORNER.md`. `make lib-update` refreshes the committed Liberty under `lib/` from a new build. `-j` defaults to the number of cores, and each ngspice session runs one thread.

## Sign-off

The project is signed off by the `signoff` command, which must be on the machine:

```
signoff run signoff/stackleak.toml
```

It re-simulates the written library, compares the committed `lib/` copy with a fresh build, and plants the faults under `tests/faults/`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## CI

`.ci/run` installs what it uses, runs `make test`, `make lib proof` and `signoff run signoff/stackleak.toml`, and prints `signoff/pending`.
