DUT_path: /project/build/cace/netlist/schematic/zd_driver.spice
N: 2
PDK: sky130A
PDK_ROOT: /opt/pdk
cload: 1e-11
corner: tt
fclk: '160000'
filename: tran
simpath: /project/build/cace/runs/RUN_case/parameters/delay/run_2
temperature: '-20'
vdd: '0.4'
