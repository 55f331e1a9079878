# kouzin

kouzin sizes, draws and signs off one narrow-band LNA topology on two open PDKs: an inductively degenerated cascode common-source stage whose input is matched to 50 ohm through its own ESD diodes and pad. The builds are lna_sky130 (SKY130, 2.4 GHz, 1.8 V) and lna_sg13g2 (IHP SG13G2, 5.25 GHz, 1.2 V). The product is the Python package kouzin together with the blocks it sizes, each with its sizes file, schematic, layout, benches and sign-off configuration.

lna_sky130 is sized by `kouzin size` from the parasitics that `kouzin readback` takes from its extraction, and signoff extracts it with wiring resistance and feeds its supply through bondwires. It still misses S11 and S21 at some corners. Its figures hold with VDD and VSS each bonded by one 1 mm wire, as in the board model. The input's return current flows through the VSS wire, so a longer supply wire detunes the match. With 2 mm wires S11 misses its limit even at tt and 27 C, and mu falls below 1 in the band (runs reported with issue 19 on the extracted block of pass 4, in the message of commit 10e8cec, not repeated here). The design equations, the device characterisation of both kits and the zin comparison are code. lna_sg13g2 is sized by `kouzin size`, drawn, and signed off in CI with capacitance only, because Magic's resistance extraction fails on its diodes. It misses S11, S21 and NF by far; S21 is out of reach with its pad and diode capacitance ([Sizing of lna_sg13g2](docs/sizing-sg13g2.md)). Most benches of both builds are not built yet. `signoff/pending` lists every open item, and CI prints it.

## Commands

| Command | What it does |
|---|---|
| `make` | installs the Python dependencies in `.venv`, builds the netlists and layouts of every build, and runs signoff on each |
| `make test` | runs the test suite and sign-off exactly as CI does (`.ci/run` calls it) |
| `make crossings` | outside CI: the rf bench of each build once at the crossings of `signoff/lna_KIT_crossings.toml` (the corners' processes and supplies with the other passives, and the skewed processes) at -40, 27 and 125 C, logs in `build/crossings`; [Crossings](docs/crossings.md) tables them |
| `make mc300` | outside CI: 300 mismatch samples of the rf bench of each build at tt and 27 C, logs in `build/mc300` |

These run from the repository root and need `PDK_ROOT` pointing at the folder that holds `sky130A` and `ihp-sg13g2` (the Makefile defaults to `/opt/pdk`).

The package's own commands run in the venv (`.venv/bin/kouzin`, or `python -m kouzin`) and print what they computed:

| Command | What it prints |
|---|---|
| `kouzin characterise KIT` | the input device against Vgs, its noise parameters, the ESD diodes' admittance and the constant-gm cell over the locked corners |
| `kouzin match KIT --cp F --ls H --gm S` | Re(Zin) against Cex from Eq. 10 of the 5 GHz paper and from the exact network, both peaks, and the Cex and Lg of a 50 ohm match |
| `kouzin ceiling KIT --current A` | the highest S21 that meets S11 at most -10 dB, against Cp |
| `python -m kouzin.zin KIT FOLDER` | the zin bench against the exact network |
| `python -m kouzin.wiring NETLIST` | the resistance of the current paths of lna_sky130 in an extraction with wiring resistance |
| `kouzin size KIT [--json FILE]` | writes `sizes/KIT.spice` from `sizes/KIT.fixed` and `sizes/KIT.parasitics`: M1's density and fingers, Ls, Cex, Lg as an E12 part and the wire, RL and RB, with S11, S21 and the supply current predicted at every locked point ([Sizing of lna_sky130](docs/sizing-sky130.md)); from scratch it takes 28 s on one core (`taskset -c 5`, the run of the commit that adds the second round on the block's operating point) |
| `python -m kouzin.bias KIT [--json FILE]` | the block's operating point at every combination of process, passives, supply and temperature: the greatest supply current, the least gm of M1, their spreads, the headroom at the low supply, and the crossings that lie beyond the locked corners as corner entries |
| `kouzin readback KIT [--netlist FILE] [--write]` | the wiring capacitance, diodes and wiring resistance of the input network in the extraction, and Cex and Lg re-solved with them beside the drawn ones; `--write` puts the parasitics in `sizes/KIT.parasitics` ([Readback of the extracted block](docs/readback.md)) |
| `python -m kouzin.gate KIT [NETLIST]` | M1's gate resistance from the drawing, in parts, with the channel distributed and lumped as Magic extracts it, and against the extracted figure of NETLIST; it draws the block in memory and needs the klayout module |

The Makefile builds with two scripts: `python -m kouzin.netlist SIZES RAW -o OUT` puts the sizes into an xschem netlist, and `.venv/bin/python layout/lna.py KIT [--sizes FILE] [--output FILE]` draws the block (by default from `sizes/KIT.spice` into `build/gds/lna_KIT.gds`, without timestamps, so that the same sources give the same bytes). Each writes its file under a temporary name and renames it into place, and stops on a fault with one line on stderr and a non-zero exit.

`.venv/bin/python layout/probe.py [FILE]` draws one of each primitive on SG13G2 (by default into `build/gds/probe_sg13g2.gds`), and `signoff run tests/cases/probe_sg13g2.toml --only drc,lvs,pex` judges it against `tests/cases/probe_sg13g2.spice`; `tests/test_probe.py` runs both in a temporary folder.

`tests/test_layout.py` also draws lna_sg13g2 from the draft sizes `tests/cases/lna_sg13g2_draft_sizes.spice` and holds it to signoff's DRC and to LVS against `tests/cases/lna_sg13g2_standin.spice`. Magic's extraction with wiring resistance crashes on its diodes, so it is extracted with capacitance only.

KIT is `sky130` or `sg13g2`. `docs/equations.md` gives the figures of both kits.

`kouzin match`, `kouzin ceiling` and `python -m kouzin.zin` also write what they print to a JSON file with `--json FILE`, in SI units named in each key (`cp_f`, `ls_h`, `s21_db`). These files, the characterisation JSON and every ngspice deck and its output go to a temporary name first and are renamed when complete, so a failed run leaves no half-written file. `--density` must lie inside the drain current per width that the kit's sweep covers, and the command prints the sweep's own figure at the chosen Vgs. `--cp` and `--ct` stop at 10 pF, `--ls` at 10 nH, `--current` at 50 mA, `--gm` at 1 S and `--rl` at 100 kohm.

`python -m kouzin.zin` exits 1 on sg13g2 today, because the peak of the bench's Re(Zin) lies further from the exact network's than the tolerance allows. Its last lines name the miss, which is the listed row open:zin-peak. It still writes its JSON then, with `"agrees": false`. On sky130 it exits 0.

### Example

M1 of lna_sky130 carries about 2.2 mA at about 11 uA/um. With 165 fF at the pad and 2 nH of degeneration, `kouzin match` finds the two values of Cex that bring the exact network's Re(Zin) to 50 ohm and the Lg that tunes each:

```
$ .venv/bin/kouzin match sky130 --cp 165f --ls 2n --current 2.2m --density 11
M1 at Vgs 0.765 V, Vds 0.9 V, L 0.15 um: Id 11.51 uA/um, the sweep's point nearest the 11 uA/um asked
width_um  id_ma  gm_ms  cgs_ff  cgd_cgb_ff  gds_ms
  191.06  2.200  29.91   143.7        87.0   1.387
...
50 ohm match: exact Re(Zin) = 50 ohm, Lg from Im(Zin) = 0 beside Eq. 13
side_of_peak  cex_ff  ct_ff  im_zpad_ohm   lg_nh  eq13_lg_nh  eq13_validity
       below    67.2  210.8      -164.78  10.927      11.044          0.998
       above   605.6  749.2       -62.47   4.142       3.379          1.368
```

`kouzin ceiling` gives, for the same device and an assumed RL of 200 ohm, the highest S21 that still meets S11 of -10 dB at each Cp, with the Ls, Cex and Lg that reach it. A best point within the outermost cell of the Ls or Cex grid is named in the grid_edge column.

```
$ .venv/bin/kouzin ceiling sky130 --current 2.2m --density 11
...
cp_ff  s21_db  s11_db  ls_nh  cex_ff   lg_nh  grid_edge
 75.0   16.77  -10.00  0.407     0.0  14.452          -
100.0   16.08  -10.00  0.491     0.0  13.404          -
150.0   14.82  -10.00  0.691     0.0  11.760          -
235.0   12.78  -10.00  1.180     0.0   9.917          -
```

## Where the outputs go

| Path | Contents |
|---|---|
| build/netlist/lna_KIT.spice | the schematic netlist with the sizes in numbers, and `lna_KIT.raw.spice` as xschem wrote it |
| build/gds/lna_KIT.gds | the layout |
| build/kouzin/KIT/COMMAND | the ngspice decks and outputs of a kouzin command, unless `--folder` names another place |
| build/signoff/lna_KIT/report.json | signoff's result of every check and row |
| build/signoff/lna_KIT/spec/table.md | the rows of the specification with their worst figures and where they fell |

## Tools

These come with the machine and are not installed by the project: ngspice 45, xschem, Magic, Netgen, KLayout and signoff. Python 3.11 with venv is needed for the package and its tests, which install pytest, numpy and the klayout module from PyPI. Every ngspice run of the project starts with the kit's own start-up lines (`kouzin.spice` writes them; `benches/sky130/.spiceinit` holds them for runs outside kouzin), as signoff does.

signoff is the project's sign-off. It builds nothing: it runs the kit's DRC, LVS and extraction on the layouts and simulates the benches on the extracted netlists at every locked corner. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| kouzin/ | the Python package |
| sizes/ | the sizes of each build (`KIT.spice`, written by `kouzin size` from `KIT.fixed` and `KIT.parasitics`), as `.param` lines: each name set once, each size a positive number without a suffix (um, um2 for areas, nH for `*_nh`, mm for `*_mm`) or an expression of the sizes above it in braces or quotes, finger counts (`*nf`) whole |
| xschem/ | schematics and symbols |
| benches/ | ngspice decks for each kit, with the board models |
| layout/ | klayout.db primitives, kit tables, the top script and the SG13G2 probe of the primitives |
| signoff/ | configurations, copies of the locked limits, the pending list |
| docs/ | reference notes, the sizing record and the project's review table |
| tests/ | pytest suite, tests/cases (inputs written here), tests/fixtures (files from elsewhere), tests/faults (patches) |

## CI

`.ci/run` checks for the machine's tools, then calls `make test`, which checks that the kit folders are there, builds every netlist and layout from source, runs pytest, prints `signoff/pending` and runs `signoff run` on each build, and fails when either fails. Its last line is signoff's verdict.

Wall times on a clean clone with an empty HOME, held to two cores with `taskset -c 0,1` on an 8-core machine, while other runs used the other six cores:

| Command | Wall time | What it ran | Run |
|---|---|---|---|
| `make` | 292 s | venv install, netlist, layout, the rebuilt copy of the sizes, signoff with wiring resistance | commit d99b231 |
| `bash .ci/run` | 2687 s | the same and pytest, with both blocks and the ip3 and powerup benches at every corner and temperature | commit bfbebf8 |

Both ended with SIGNOFF OPEN and exit 0.
