lat_1 write by one G pulse of each width
* ======================================================================
* pulse.sp    lat_1 write against G pulse width
* ======================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd = 1.8
.include lat_1.spice

vsup vpwr 0 {vdd}

vd_rise d_rise 0 pwl(0 0 2n 0 2.1n {vdd})
vd_fall d_fall 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vg40 g40 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3.980n 0 4.020n {vdd} 4.020n {vdd} 4.060n 0)
xrise40 d_rise g40 q_rise40 vpwr 0 lat_1
crise40 q_rise40 0 5f
xfall40 d_fall g40 q_fall40 vpwr 0 lat_1
cfall40 q_fall40 0 5f
vg50 g50 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3.980n 0 4.020n {vdd} 4.030n {vdd} 4.070n 0)
xrise50 d_rise g50 q_rise50 vpwr 0 lat_1
crise50 q_rise50 0 5f
xfall50 d_fall g50 q_fall50 vpwr 0 lat_1
cfall50 q_fall50 0 5f
vg60 g60 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3.980n 0 4.020n {vdd} 4.040n {vdd} 4.080n 0)
xrise60 d_rise g60 q_rise60 vpwr 0 lat_1
crise60 q_rise60 0 5f
xfall60 d_fall g60 q_fall60 vpwr 0 lat_1
cfall60 q_fall60 0 5f
vg70 g70 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3.980n 0 4.020n {vdd} 4.050n {vdd} 4.090n 0)
xrise70 d_rise g70 q_rise70 vpwr 0 lat_1
crise70 q_rise70 0 5f
xfall70 d_fall g70 q_fall70 vpwr 0 lat_1
cfall70 q_fall70 0 5f
vg80 g80 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3.980n 0 4.020n {vdd} 4.060n {vdd} 4.100n 0)
xrise80 d_rise g80 q_rise80 vpwr 0 lat_1
crise80 q_rise80 0 5f
xfall80 d_fall g80 q_fall80 vpwr 0 lat_1
cfall80 q_fall80 0 5f
vg90 g90 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3.980n 0 4.020n {vdd} 4.070n {vdd} 4.110n 0)
xrise90 d_rise g90 q_rise90 vpwr 0 lat_1
crise90 q_rise90 0 5f
xfall90 d_fall g90 q_fall90 vpwr 0 lat_1
cfall90 q_fall90 0 5f
vg100 g100 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3.980n 0 4.020n {vdd} 4.080n {vdd} 4.120n 0)
xrise100 d_rise g100 q_rise100 vpwr 0 lat_1
crise100 q_rise100 0 5f
xfall100 d_fall g100 q_fall100 vpwr 0 lat_1
cfall100 q_fall100 0 5f
vg110 g110 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3.980n 0 4.020n {vdd} 4.090n {vdd} 4.130n 0)
xrise110 d_rise g110 q_rise110 vpwr 0 lat_1
crise110 q_rise110 0 5f
xfall110 d_fall g110 q_fall110 vpwr 0 lat_1
cfall110 q_fall110 0 5f
vg120 g120 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3.980n 0 4.020n {vdd} 4.100n {vdd} 4.140n 0)
xrise120 d_rise g120 q_rise120 vpwr 0 lat_1
crise120 q_rise120 0 5f
xfall120 d_fall g120 q_fall120 vpwr 0 lat_1
cfall120 q_fall120 0 5f
vg130 g130 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3.980n 0 4.020n {vdd} 4.110n {vdd} 4.150n 0)
xrise130 d_rise g130 q_rise130 vpwr 0 lat_1
crise130 q_rise130 0 5f
xfall130 d_fall g130 q_fall130 vpwr 0 lat_1
cfall130 q_fall130 0 5f
vg140 g140 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3.980n 0 4.020n {vdd} 4.120n {vdd} 4.160n 0)
xrise140 d_rise g140 q_rise140 vpwr 0 lat_1
crise140 q_rise140 0 5f
xfall140 d_fall g140 q_fall140 vpwr 0 lat_1
cfall140 q_fall140 0 5f
vg150 g150 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3.980n 0 4.020n {vdd} 4.130n {vdd} 4.170n 0)
xrise150 d_rise g150 q_rise150 vpwr 0 lat_1
crise150 q_rise150 0 5f
xfall150 d_fall g150 q_fall150 vpwr 0 lat_1
cfall150 q_fall150 0 5f
vg160 g160 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3.980n 0 4.020n {vdd} 4.140n {vdd} 4.180n 0)
xrise160 d_rise g160 q_rise160 vpwr 0 lat_1
crise160 q_rise160 0 5f
xfall160 d_fall g160 q_fall160 vpwr 0 lat_1
cfall160 q_fall160 0 5f
vg170 g170 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3.980n 0 4.020n {vdd} 4.150n {vdd} 4.190n 0)
xrise170 d_rise g170 q_rise170 vpwr 0 lat_1
crise170 q_rise170 0 5f
xfall170 d_fall g170 q_fall170 vpwr 0 lat_1
cfall170 q_fall170 0 5f
vg180 g180 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3.980n 0 4.020n {vdd} 4.160n {vdd} 4.200n 0)
xrise180 d_rise g180 q_rise180 vpwr 0 lat_1
crise180 q_rise180 0 5f
xfall180 d_fall g180 q_fall180 vpwr 0 lat_1
cfall180 q_fall180 0 5f
vg190 g190 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3.980n 0 4.020n {vdd} 4.170n {vdd} 4.210n 0)
xrise190 d_rise g190 q_rise190 vpwr 0 lat_1
crise190 q_rise190 0 5f
xfall190 d_fall g190 q_fall190 vpwr 0 lat_1
cfall190 q_fall190 0 5f
vg200 g200 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3.980n 0 4.020n {vdd} 4.180n {vdd} 4.220n 0)
xrise200 d_rise g200 q_rise200 vpwr 0 lat_1
crise200 q_rise200 0 5f
xfall200 d_fall g200 q_fall200 vpwr 0 lat_1
cfall200 q_fall200 0 5f
vg210 g210 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3.980n 0 4.020n {vdd} 4.190n {vdd} 4.230n 0)
xrise210 d_rise g210 q_rise210 vpwr 0 lat_1
crise210 q_rise210 0 5f
xfall210 d_fall g210 q_fall210 vpwr 0 lat_1
cfall210 q_fall210 0 5f
vg220 g220 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3.980n 0 4.020n {vdd} 4.200n {vdd} 4.240n 0)
xrise220 d_rise g220 q_rise220 vpwr 0 lat_1
crise220 q_rise220 0 5f
xfall220 d_fall g220 q_fall220 vpwr 0 lat_1
cfall220 q_fall220 0 5f
vg230 g230 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3.980n 0 4.020n {vdd} 4.210n {vdd} 4.250n 0)
xrise230 d_rise g230 q_rise230 vpwr 0 lat_1
crise230 q_rise230 0 5f
xfall230 d_fall g230 q_fall230 vpwr 0 lat_1
cfall230 q_fall230 0 5f
vg240 g240 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3.980n 0 4.020n {vdd} 4.220n {vdd} 4.260n 0)
xrise240 d_rise g240 q_rise240 vpwr 0 lat_1
crise240 q_rise240 0 5f
xfall240 d_fall g240 q_fall240 vpwr 0 lat_1
cfall240 q_fall240 0 5f

.control
set noaskquit
set num_threads=1
tran 1p 7n
meas tran rise_40 find v(q_rise40) at=7n
meas tran fall_40 find v(q_fall40) at=7n
meas tran rise_50 find v(q_rise50) at=7n
meas tran fall_50 find v(q_fall50) at=7n
meas tran rise_60 find v(q_rise60) at=7n
meas tran fall_60 find v(q_fall60) at=7n
meas tran rise_70 find v(q_rise70) at=7n
meas tran fall_70 find v(q_fall70) at=7n
meas tran rise_80 find v(q_rise80) at=7n
meas tran fall_80 find v(q_fall80) at=7n
meas tran rise_90 find v(q_rise90) at=7n
meas tran fall_90 find v(q_fall90) at=7n
meas tran rise_100 find v(q_rise100) at=7n
meas tran fall_100 find v(q_fall100) at=7n
meas tran rise_110 find v(q_rise110) at=7n
meas tran fall_110 find v(q_fall110) at=7n
meas tran rise_120 find v(q_rise120) at=7n
meas tran fall_120 find v(q_fall120) at=7n
meas tran rise_130 find v(q_rise130) at=7n
meas tran fall_130 find v(q_fall130) at=7n
meas tran rise_140 find v(q_rise140) at=7n
meas tran fall_140 find v(q_fall140) at=7n
meas tran rise_150 find v(q_rise150) at=7n
meas tran fall_150 find v(q_fall150) at=7n
meas tran rise_160 find v(q_rise160) at=7n
meas tran fall_160 find v(q_fall160) at=7n
meas tran rise_170 find v(q_rise170) at=7n
meas tran fall_170 find v(q_fall170) at=7n
meas tran rise_180 find v(q_rise180) at=7n
meas tran fall_180 find v(q_fall180) at=7n
meas tran rise_190 find v(q_rise190) at=7n
meas tran fall_190 find v(q_fall190) at=7n
meas tran rise_200 find v(q_rise200) at=7n
meas tran fall_200 find v(q_fall200) at=7n
meas tran rise_210 find v(q_rise210) at=7n
meas tran fall_210 find v(q_fall210) at=7n
meas tran rise_220 find v(q_rise220) at=7n
meas tran fall_220 find v(q_fall220) at=7n
meas tran rise_230 find v(q_rise230) at=7n
meas tran fall_230 find v(q_fall230) at=7n
meas tran rise_240 find v(q_rise240) at=7n
meas tran fall_240 find v(q_fall240) at=7n
echo "latches = 42"
quit 0
.endc
.end
