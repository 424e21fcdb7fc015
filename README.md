# zarin-drive

zarin-drive sizes, draws and signs off bootstrapped drivers that clock large capacitive loads on SKY130 (sky130A), and its sizing tool accepts requests for supplies of 0.3 V to 0.6 V. Its first block, `zd_driver`, is an inverter whose NMOS gate is kicked to about 2VDD and whose PMOS gate is kicked to about -VDD by two MIM boost capacitors, so that it drives 10 pF at 160 kHz from 0.4 V with delays of tens of nanoseconds where a plain inverter of the same size needs microseconds. The signed-off cell, sized at 0.4 V, fails the swing row at 0.3 V at tt -20 C, ss -20 C and ff 85 C; Section 9.6 of its datasheet, "zd_driver, bootstrapped clock driver", gives the lowest supply that its vmin bench found at three corners, with a delay of at most 500 ns and a swing of at least 90 %. The driver that is signed off is the tool's own sizing, kept in `design/zd_driver.params`: its xschem schematic, symbol and CACE datasheet are written by `bin/zarin bench driver`, its layout by a Magic Tcl generator with the kit's device generators that `bin/zarin layout driver` runs, and all are built from source and judged by `signoff`. The sizing tool, `bin/zarin`, characterises the kit's devices, sizes the driver for a requested supply, load and clock, and proves its model against ngspice, as the document "zarin size driver, sizing model" describes.

## 1. Set-up

The machine needs ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog, tclsh with tcllib, and `signoff`, the sign-off command installed on the machine, with sky130A under `$PDK_ROOT`. The commands are:

```
make signoff    # schematic, netlist and layout of design/*.params from source, then signoff run signoff/driver.toml
make delays-check  # after make signoff: design/zd_driver.delays against the delays of that run, within 2 %
make lef-check  # pins of both LEFs: one layer each, at the cell edge, clear of the MIM plates, plates under met5 OBS
make guard-ring # both cells: a closed p-tap and met1 ring on VSS around every device, and one of its own around each n-well outside the deep n-well that is not on VDD
make mirrored-pair  # both cells: CP equals CN reflected about the cell axis in capm, via3 and met3
make test       # device tables, then the project's tests
make size       # zarin size driver -vdd 0.4 -cload 10p -fclk 160k, params in build/zd_driver.params
make agreement  # zarin agreement, the sized drivers against ngspice at four corners, build/agreement.txt
make sized-check  # the tool's sizing as the schematic of a copy, signoff sim of the binding rows, build/sized-check/table.txt
make cace-venv  # CACE 2.13.0 from PyPI in build/venv
make cace       # CACE runs the delay and energy rows of views/zd_driver.yaml on the schematic, build/cace/summary.md
make cace-check # the tran bench at tt 27 C on the schematic against CACE's figures, build/cace/check.txt
make tables RUN='sign-off run of ...'   # datasheet tables from the last sign-off run
```

The tool's commands are `bin/zarin char`, `bin/zarin size driver`, `bin/zarin agreement`, `bin/zarin netlist driver`, `bin/zarin sized-check`, `bin/zarin cace-check`, `bin/zarin bench driver`, `bin/zarin layout driver` and `bin/zarin views driver`, and `bin/zarin help` gives their usage. The two that generate the views of a params file are:

```
bin/zarin bench driver -params design/zd_driver.params    # build/bench: schematic, symbol, CACE datasheet (format 5.2), CACE template of the tran bench, plain inverter of the ratio bench
bin/zarin layout driver -params design/zd_driver.params   # build/gds/zd_driver.gds, build/lef/zd_driver.lef, build/gds/zd_driver.wells.inc
```

Both take every size from the params file, with each finger on the 5 nm grid, and name the cell after the file (`-cell` names it otherwise). `make netlist` and `make layout` run them for both params files in `design/`. After a change of the model, `make size` writes a new `build/zd_driver.params`, and the sign-off run fails its `rebuilt` check until that file is copied to `design/` and the generated views that signoff compares (`xschem/`, `views/`, `benches/plain.inc`, `benches/tran.sch`, `benches/wells.inc`) are copied from `build/`.

The behavioural Verilog, `views/zd_driver.v`, takes its IN to OUT delays from `design/zd_driver.delays`, a committed table of the fall and rise delays of the tran bench at the nine corners of the delay row. The table is written from the report of a sign-off run whose verdict is PASS or OPEN, and `make views` builds the Verilog from it and the params file, so a clean clone rebuilds the Verilog without a sign-off run:

```
bin/zarin views driver -delays-from build/signoff/driver -o design/zd_driver.delays
bin/zarin views driver -params design/zd_driver.params -delays design/zd_driver.delays -o build/views
```

The model gives min:typ:max over the corners, with typ at tt 27 C, or the delays of one corner where `ZD_DRIVER_<CORNER>` is defined (`+define+ZD_DRIVER_SS_M20`). Icarus Verilog applies them only with `-gspecify`. `make delays-check` fails when the table and the run just made differ in their corners or by more than 2 % in a delay, and after a change that moves the delays, the table is written again from a passing run and the Verilog is copied to `views/`.

On a clean clone with an empty HOME, pinned to 2 cores, `.ci/run` took 51 min 11 s on 24 December 2026 (commit e8e2f14). Of that, signoff gave 988 s to the benches of the sign-off run and 908 s to the planted faults, where the Cgg fault runs the agreement twice more (clean and patched copy). The tests run on one core beside `make size`, `make agreement`, `make sized-check` and the CACE steps, and all of these with the device tables and the build of both cells took the rest; the run prints no time for each of them. Its values table, agreement table and sized-check table equal, byte for byte, those of the sign-off run of commit b6c1ca5 that the datasheet tables were written from. The sign-off runs solve with KLU, which halves the time of the extracted benches against the default solver and leaves every figure of the values table as it was. CI allows 60 min.

Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures that are all listed, with their reasons, in `signoff/pending`.

## 2. Repository

The folders follow the flow from schematic to sign-off.

| path | contents |
|---|---|
| `design/` | params files of the signed-off driver and of the second, 40 pF cell, written by `zarin size driver`, and the corner delays of the driver, written by `zarin views driver` |
| `xschem/` | schematic and symbol of `zd_driver`, written by `zarin bench driver` |
| `views/` | LEF, CACE datasheet and behavioural Verilog of `zd_driver`, written by the generators |
| `layout/` | Magic Tcl layout generator and the KLayout check of the LEF pins |
| `benches/` | ngspice testbenches that signoff runs over the corners, the cycle fragment that they read in, the drawn well sizes that the layout generator writes, and the plain inverter and the xschem form of the tran bench for CACE that `zarin bench driver` writes |
| `signoff/` | sign-off configuration, the locked specification and the pending list |
| `tests/` | tcltest suites, test cases and deliberate-fault patches |
| `doc/` | datasheet, design review, and the generators of the datasheet tables |
| `doc/tables/`, `doc/runs/` | tables written by `make tables` from a sign-off run, and the values that they read |
| `bin/zarin`, `lib/zarin/` | the sizing tool and its Tcl package (units, kit, ngspice, char, size, agreement, bench, layout, views) |
| `.ci/run` | CI: installs, tests, builds and signs off |
