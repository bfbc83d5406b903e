* loadcap: small-signal capacitance of the vref load fixtures at 0.6 V
.include board.inc
.param vdd=1.2

* each fixture on a source of its own at VREF's level
Vboard board 0 dc 0.6 ac 1
Xboard board 0 vref_load
Vgates gates 0 dc 0.6 ac 1
Xgates gates 0 vref_gates
Vheavy heavy 0 dc 0.6 ac 1
Xheavy heavy 0 vref_heavy

.control
ac lin 1 100k 100k
let board_pf = imag(-i(vboard)) / (2 * pi * 100e3) * 1e12
let gates_pf = imag(-i(vgates)) / (2 * pi * 100e3) * 1e12
let heavy_pf = imag(-i(vheavy)) / (2 * pi * 100e3) * 1e12
print board_pf gates_pf heavy_pf
.endc
.end
