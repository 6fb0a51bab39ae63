cell tap corner tt_025C_1v80 process tt vdd 1.80 temp 25
slews {0.01 0.02 0.04 0.08 0.16 0.32 0.64}
loads {0.0005 0.001 0.002 0.004 0.008 0.016 0.032}
pins {}
arcs {}
input_energy {}
leakage {{when {} value 0.0008}}
