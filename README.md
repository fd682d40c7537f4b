# ibsplitvt

ibsplitvt is a standard-cell library for the SkyWater SKY130 process. Its split-gate dual-Vt cells (SG1 and SG2, after Split-Gate Dual-Vt Static CMOS Circuits, section II) and pass-transistor cells are meant for the critical paths of a CRC-16-CCITT block, beside the kit's sky130_fd_sc_hd cells. Every cell is drawn by Python as a Magic .mag file on a double-height template that abuts the kit's cells and shares the kit's tap cells.

## Set-up

You need the sky130A kit under `$PDK_ROOT`, Magic, Netgen, KLayout, ngspice and `signoff` on your PATH, and Python 3.11. On a fresh machine, two commands are all you run:

```
make          # installs the package and builds every cell under build/
make test     # the test command: pytest, a rebuild from source, signoff run, the open items
```

`make test` prints the time of each stage and ends with the list of open items in signoff/pending.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it. `signoff run signoff/ibsplitvt.toml` judges the whole library, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and it is not a sign-off. The specification's limits are in signoff/ibsplitvt.limits.toml, a locked copy that `signoff run` compares with the specification by itself.

## Cells

| Cell | Function | Size (um) | Status |
|---|---|---|---|
| sg1_nand2_1 | Y = !(A & B), all-LVT half and all-HVT half, outputs joined | 1.84 x 5.44 | drawn; DRC, abutment, LVS, extraction, LEF and originality pass |
| sg2_nand2_1 | Y_F = Y_R = !(A & B), fast-fall half (Y_F) and fast-rise half (Y_R) | 2.30 x 5.44 | drawn; DRC, abutment, LVS, extraction, LEF and originality pass |

The two Vt flavours map onto the kit's devices as below.

| Flavour | nfet | pfet |
|---|---|---|
| high-Vt (HVT) | sky130_fd_pr__nfet_01v8 | sky130_fd_pr__pfet_01v8_hvt |
| low-Vt (LVT) | sky130_fd_pr__nfet_01v8_lvt | sky130_fd_pr__pfet_01v8 |

Every device is at least 0.42 um wide, the least width at which nfet_01v8_lvt has a model. Characterisation, Liberty, Verilog models and the CRC-16 block are not built yet. signoff/pending lists each of them with its reason.

## Commands

| Command | Does |
|---|---|
| `ibsplitvt build CELL...` or `--all` | writes build/mag/CELL.mag, has Magic write build/gds/CELL.gds and build/lef/CELL.lef, then runs `signoff extract` for build/extracted/CELL.spice |
| `ibsplitvt build --layout CELL...` | the same without the extraction |
| `ibsplitvt check --all` | `signoff run signoff/ibsplitvt.toml --only drc,abutment,lvs,pex,lef,original`, with its output and exit status; with cell names it refuses unknown ones, and signoff still judges the whole library |
| `make views` | copies build/lef/ into lef/, for committing |

Every command writes only under build/. After you change a generator, run `ibsplitvt build --all` and `make views`, and commit lef/. Otherwise signoff's rebuilt check fails.

## Layout

| Path | Holds |
|---|---|
| ibsplitvt/ | the package: mag.py (the .mag writer), template.py (the double-height template), cells/ (one module per family), magic/ (Magic batch scripts) |
| cells/ | the hand-written CDL of each cell |
| lef/ | committed LEF of each cell and of the site `ibsplitvt_dbl` |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, with cases/, fixtures/ and faults/ (patches that signoff plants in a copy) |
| doc/ | the design review table |
