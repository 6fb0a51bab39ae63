lat_1 capture of D moving near G falling
* ======================================================================
* setup_hold.sp    lat_1 D against G falling
* ======================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd = 1.8
.include lat_1.spice

vsup vpwr 0 {vdd}

vg g 0 pwl(0 {vdd} 3.950n {vdd} 4.050n 0)
vdrm300 drm300 0 pwl(0 0 3.650n 0 3.750n {vdd})
vdfm300 dfm300 0 pwl(0 {vdd} 3.650n {vdd} 3.750n 0)
xrm300 drm300 g qrm300 vpwr 0 lat_1
xfm300 dfm300 g qfm300 vpwr 0 lat_1
crm300 qrm300 0 5f
cfm300 qfm300 0 5f
vdrm290 drm290 0 pwl(0 0 3.660n 0 3.760n {vdd})
vdfm290 dfm290 0 pwl(0 {vdd} 3.660n {vdd} 3.760n 0)
xrm290 drm290 g qrm290 vpwr 0 lat_1
xfm290 dfm290 g qfm290 vpwr 0 lat_1
crm290 qrm290 0 5f
cfm290 qfm290 0 5f
vdrm280 drm280 0 pwl(0 0 3.670n 0 3.770n {vdd})
vdfm280 dfm280 0 pwl(0 {vdd} 3.670n {vdd} 3.770n 0)
xrm280 drm280 g qrm280 vpwr 0 lat_1
xfm280 dfm280 g qfm280 vpwr 0 lat_1
crm280 qrm280 0 5f
cfm280 qfm280 0 5f
vdrm270 drm270 0 pwl(0 0 3.680n 0 3.780n {vdd})
vdfm270 dfm270 0 pwl(0 {vdd} 3.680n {vdd} 3.780n 0)
xrm270 drm270 g qrm270 vpwr 0 lat_1
xfm270 dfm270 g qfm270 vpwr 0 lat_1
crm270 qrm270 0 5f
cfm270 qfm270 0 5f
vdrm260 drm260 0 pwl(0 0 3.690n 0 3.790n {vdd})
vdfm260 dfm260 0 pwl(0 {vdd} 3.690n {vdd} 3.790n 0)
xrm260 drm260 g qrm260 vpwr 0 lat_1
xfm260 dfm260 g qfm260 vpwr 0 lat_1
crm260 qrm260 0 5f
cfm260 qfm260 0 5f
vdrm250 drm250 0 pwl(0 0 3.700n 0 3.800n {vdd})
vdfm250 dfm250 0 pwl(0 {vdd} 3.700n {vdd} 3.800n 0)
xrm250 drm250 g qrm250 vpwr 0 lat_1
xfm250 dfm250 g qfm250 vpwr 0 lat_1
crm250 qrm250 0 5f
cfm250 qfm250 0 5f
vdrm240 drm240 0 pwl(0 0 3.710n 0 3.810n {vdd})
vdfm240 dfm240 0 pwl(0 {vdd} 3.710n {vdd} 3.810n 0)
xrm240 drm240 g qrm240 vpwr 0 lat_1
xfm240 dfm240 g qfm240 vpwr 0 lat_1
crm240 qrm240 0 5f
cfm240 qfm240 0 5f
vdrm230 drm230 0 pwl(0 0 3.720n 0 3.820n {vdd})
vdfm230 dfm230 0 pwl(0 {vdd} 3.720n {vdd} 3.820n 0)
xrm230 drm230 g qrm230 vpwr 0 lat_1
xfm230 dfm230 g qfm230 vpwr 0 lat_1
crm230 qrm230 0 5f
cfm230 qfm230 0 5f
vdrm220 drm220 0 pwl(0 0 3.730n 0 3.830n {vdd})
vdfm220 dfm220 0 pwl(0 {vdd} 3.730n {vdd} 3.830n 0)
xrm220 drm220 g qrm220 vpwr 0 lat_1
xfm220 dfm220 g qfm220 vpwr 0 lat_1
crm220 qrm220 0 5f
cfm220 qfm220 0 5f
vdrm210 drm210 0 pwl(0 0 3.740n 0 3.840n {vdd})
vdfm210 dfm210 0 pwl(0 {vdd} 3.740n {vdd} 3.840n 0)
xrm210 drm210 g qrm210 vpwr 0 lat_1
xfm210 dfm210 g qfm210 vpwr 0 lat_1
crm210 qrm210 0 5f
cfm210 qfm210 0 5f
vdrm200 drm200 0 pwl(0 0 3.750n 0 3.850n {vdd})
vdfm200 dfm200 0 pwl(0 {vdd} 3.750n {vdd} 3.850n 0)
xrm200 drm200 g qrm200 vpwr 0 lat_1
xfm200 dfm200 g qfm200 vpwr 0 lat_1
crm200 qrm200 0 5f
cfm200 qfm200 0 5f
vdrm190 drm190 0 pwl(0 0 3.760n 0 3.860n {vdd})
vdfm190 dfm190 0 pwl(0 {vdd} 3.760n {vdd} 3.860n 0)
xrm190 drm190 g qrm190 vpwr 0 lat_1
xfm190 dfm190 g qfm190 vpwr 0 lat_1
crm190 qrm190 0 5f
cfm190 qfm190 0 5f
vdrm180 drm180 0 pwl(0 0 3.770n 0 3.870n {vdd})
vdfm180 dfm180 0 pwl(0 {vdd} 3.770n {vdd} 3.870n 0)
xrm180 drm180 g qrm180 vpwr 0 lat_1
xfm180 dfm180 g qfm180 vpwr 0 lat_1
crm180 qrm180 0 5f
cfm180 qfm180 0 5f
vdrm170 drm170 0 pwl(0 0 3.780n 0 3.880n {vdd})
vdfm170 dfm170 0 pwl(0 {vdd} 3.780n {vdd} 3.880n 0)
xrm170 drm170 g qrm170 vpwr 0 lat_1
xfm170 dfm170 g qfm170 vpwr 0 lat_1
crm170 qrm170 0 5f
cfm170 qfm170 0 5f
vdrm160 drm160 0 pwl(0 0 3.790n 0 3.890n {vdd})
vdfm160 dfm160 0 pwl(0 {vdd} 3.790n {vdd} 3.890n 0)
xrm160 drm160 g qrm160 vpwr 0 lat_1
xfm160 dfm160 g qfm160 vpwr 0 lat_1
crm160 qrm160 0 5f
cfm160 qfm160 0 5f
vdrm150 drm150 0 pwl(0 0 3.800n 0 3.900n {vdd})
vdfm150 dfm150 0 pwl(0 {vdd} 3.800n {vdd} 3.900n 0)
xrm150 drm150 g qrm150 vpwr 0 lat_1
xfm150 dfm150 g qfm150 vpwr 0 lat_1
crm150 qrm150 0 5f
cfm150 qfm150 0 5f
vdrm140 drm140 0 pwl(0 0 3.810n 0 3.910n {vdd})
vdfm140 dfm140 0 pwl(0 {vdd} 3.810n {vdd} 3.910n 0)
xrm140 drm140 g qrm140 vpwr 0 lat_1
xfm140 dfm140 g qfm140 vpwr 0 lat_1
crm140 qrm140 0 5f
cfm140 qfm140 0 5f
vdrm130 drm130 0 pwl(0 0 3.820n 0 3.920n {vdd})
vdfm130 dfm130 0 pwl(0 {vdd} 3.820n {vdd} 3.920n 0)
xrm130 drm130 g qrm130 vpwr 0 lat_1
xfm130 dfm130 g qfm130 vpwr 0 lat_1
crm130 qrm130 0 5f
cfm130 qfm130 0 5f
vdrm120 drm120 0 pwl(0 0 3.830n 0 3.930n {vdd})
vdfm120 dfm120 0 pwl(0 {vdd} 3.830n {vdd} 3.930n 0)
xrm120 drm120 g qrm120 vpwr 0 lat_1
xfm120 dfm120 g qfm120 vpwr 0 lat_1
crm120 qrm120 0 5f
cfm120 qfm120 0 5f
vdrm110 drm110 0 pwl(0 0 3.840n 0 3.940n {vdd})
vdfm110 dfm110 0 pwl(0 {vdd} 3.840n {vdd} 3.940n 0)
xrm110 drm110 g qrm110 vpwr 0 lat_1
xfm110 dfm110 g qfm110 vpwr 0 lat_1
crm110 qrm110 0 5f
cfm110 qfm110 0 5f
vdrm100 drm100 0 pwl(0 0 3.850n 0 3.950n {vdd})
vdfm100 dfm100 0 pwl(0 {vdd} 3.850n {vdd} 3.950n 0)
xrm100 drm100 g qrm100 vpwr 0 lat_1
xfm100 dfm100 g qfm100 vpwr 0 lat_1
crm100 qrm100 0 5f
cfm100 qfm100 0 5f
vdrm90 drm90 0 pwl(0 0 3.860n 0 3.960n {vdd})
vdfm90 dfm90 0 pwl(0 {vdd} 3.860n {vdd} 3.960n 0)
xrm90 drm90 g qrm90 vpwr 0 lat_1
xfm90 dfm90 g qfm90 vpwr 0 lat_1
crm90 qrm90 0 5f
cfm90 qfm90 0 5f
vdrm80 drm80 0 pwl(0 0 3.870n 0 3.970n {vdd})
vdfm80 dfm80 0 pwl(0 {vdd} 3.870n {vdd} 3.970n 0)
xrm80 drm80 g qrm80 vpwr 0 lat_1
xfm80 dfm80 g qfm80 vpwr 0 lat_1
crm80 qrm80 0 5f
cfm80 qfm80 0 5f
vdrm70 drm70 0 pwl(0 0 3.880n 0 3.980n {vdd})
vdfm70 dfm70 0 pwl(0 {vdd} 3.880n {vdd} 3.980n 0)
xrm70 drm70 g qrm70 vpwr 0 lat_1
xfm70 dfm70 g qfm70 vpwr 0 lat_1
crm70 qrm70 0 5f
cfm70 qfm70 0 5f
vdrm60 drm60 0 pwl(0 0 3.890n 0 3.990n {vdd})
vdfm60 dfm60 0 pwl(0 {vdd} 3.890n {vdd} 3.990n 0)
xrm60 drm60 g qrm60 vpwr 0 lat_1
xfm60 dfm60 g qfm60 vpwr 0 lat_1
crm60 qrm60 0 5f
cfm60 qfm60 0 5f
vdrm50 drm50 0 pwl(0 0 3.900n 0 4.000n {vdd})
vdfm50 dfm50 0 pwl(0 {vdd} 3.900n {vdd} 4.000n 0)
xrm50 drm50 g qrm50 vpwr 0 lat_1
xfm50 dfm50 g qfm50 vpwr 0 lat_1
crm50 qrm50 0 5f
cfm50 qfm50 0 5f
vdrm40 drm40 0 pwl(0 0 3.910n 0 4.010n {vdd})
vdfm40 dfm40 0 pwl(0 {vdd} 3.910n {vdd} 4.010n 0)
xrm40 drm40 g qrm40 vpwr 0 lat_1
xfm40 dfm40 g qfm40 vpwr 0 lat_1
crm40 qrm40 0 5f
cfm40 qfm40 0 5f
vdrm30 drm30 0 pwl(0 0 3.920n 0 4.020n {vdd})
vdfm30 dfm30 0 pwl(0 {vdd} 3.920n {vdd} 4.020n 0)
xrm30 drm30 g qrm30 vpwr 0 lat_1
xfm30 dfm30 g qfm30 vpwr 0 lat_1
crm30 qrm30 0 5f
cfm30 qfm30 0 5f
vdrm20 drm20 0 pwl(0 0 3.930n 0 4.030n {vdd})
vdfm20 dfm20 0 pwl(0 {vdd} 3.930n {vdd} 4.030n 0)
xrm20 drm20 g qrm20 vpwr 0 lat_1
xfm20 dfm20 g qfm20 vpwr 0 lat_1
crm20 qrm20 0 5f
cfm20 qfm20 0 5f
vdrm10 drm10 0 pwl(0 0 3.940n 0 4.040n {vdd})
vdfm10 dfm10 0 pwl(0 {vdd} 3.940n {vdd} 4.040n 0)
xrm10 drm10 g qrm10 vpwr 0 lat_1
xfm10 dfm10 g qfm10 vpwr 0 lat_1
crm10 qrm10 0 5f
cfm10 qfm10 0 5f
vdrp0 drp0 0 pwl(0 0 3.950n 0 4.050n {vdd})
vdfp0 dfp0 0 pwl(0 {vdd} 3.950n {vdd} 4.050n 0)
xrp0 drp0 g qrp0 vpwr 0 lat_1
xfp0 dfp0 g qfp0 vpwr 0 lat_1
crp0 qrp0 0 5f
cfp0 qfp0 0 5f
vdrp10 drp10 0 pwl(0 0 3.960n 0 4.060n {vdd})
vdfp10 dfp10 0 pwl(0 {vdd} 3.960n {vdd} 4.060n 0)
xrp10 drp10 g qrp10 vpwr 0 lat_1
xfp10 dfp10 g qfp10 vpwr 0 lat_1
crp10 qrp10 0 5f
cfp10 qfp10 0 5f
vdrp20 drp20 0 pwl(0 0 3.970n 0 4.070n {vdd})
vdfp20 dfp20 0 pwl(0 {vdd} 3.970n {vdd} 4.070n 0)
xrp20 drp20 g qrp20 vpwr 0 lat_1
xfp20 dfp20 g qfp20 vpwr 0 lat_1
crp20 qrp20 0 5f
cfp20 qfp20 0 5f
vdrp30 drp30 0 pwl(0 0 3.980n 0 4.080n {vdd})
vdfp30 dfp30 0 pwl(0 {vdd} 3.980n {vdd} 4.080n 0)
xrp30 drp30 g qrp30 vpwr 0 lat_1
xfp30 dfp30 g qfp30 vpwr 0 lat_1
crp30 qrp30 0 5f
cfp30 qfp30 0 5f
vdrp40 drp40 0 pwl(0 0 3.990n 0 4.090n {vdd})
vdfp40 dfp40 0 pwl(0 {vdd} 3.990n {vdd} 4.090n 0)
xrp40 drp40 g qrp40 vpwr 0 lat_1
xfp40 dfp40 g qfp40 vpwr 0 lat_1
crp40 qrp40 0 5f
cfp40 qfp40 0 5f
vdrp50 drp50 0 pwl(0 0 4.000n 0 4.100n {vdd})
vdfp50 dfp50 0 pwl(0 {vdd} 4.000n {vdd} 4.100n 0)
xrp50 drp50 g qrp50 vpwr 0 lat_1
xfp50 dfp50 g qfp50 vpwr 0 lat_1
crp50 qrp50 0 5f
cfp50 qfp50 0 5f
vdrp60 drp60 0 pwl(0 0 4.010n 0 4.110n {vdd})
vdfp60 dfp60 0 pwl(0 {vdd} 4.010n {vdd} 4.110n 0)
xrp60 drp60 g qrp60 vpwr 0 lat_1
xfp60 dfp60 g qfp60 vpwr 0 lat_1
crp60 qrp60 0 5f
cfp60 qfp60 0 5f
vdrp70 drp70 0 pwl(0 0 4.020n 0 4.120n {vdd})
vdfp70 dfp70 0 pwl(0 {vdd} 4.020n {vdd} 4.120n 0)
xrp70 drp70 g qrp70 vpwr 0 lat_1
xfp70 dfp70 g qfp70 vpwr 0 lat_1
crp70 qrp70 0 5f
cfp70 qfp70 0 5f
vdrp80 drp80 0 pwl(0 0 4.030n 0 4.130n {vdd})
vdfp80 dfp80 0 pwl(0 {vdd} 4.030n {vdd} 4.130n 0)
xrp80 drp80 g qrp80 vpwr 0 lat_1
xfp80 dfp80 g qfp80 vpwr 0 lat_1
crp80 qrp80 0 5f
cfp80 qfp80 0 5f
vdrp90 drp90 0 pwl(0 0 4.040n 0 4.140n {vdd})
vdfp90 dfp90 0 pwl(0 {vdd} 4.040n {vdd} 4.140n 0)
xrp90 drp90 g qrp90 vpwr 0 lat_1
xfp90 dfp90 g qfp90 vpwr 0 lat_1
crp90 qrp90 0 5f
cfp90 qfp90 0 5f
vdrp100 drp100 0 pwl(0 0 4.050n 0 4.150n {vdd})
vdfp100 dfp100 0 pwl(0 {vdd} 4.050n {vdd} 4.150n 0)
xrp100 drp100 g qrp100 vpwr 0 lat_1
xfp100 dfp100 g qfp100 vpwr 0 lat_1
crp100 qrp100 0 5f
cfp100 qfp100 0 5f
vdrp110 drp110 0 pwl(0 0 4.060n 0 4.160n {vdd})
vdfp110 dfp110 0 pwl(0 {vdd} 4.060n {vdd} 4.160n 0)
xrp110 drp110 g qrp110 vpwr 0 lat_1
xfp110 dfp110 g qfp110 vpwr 0 lat_1
crp110 qrp110 0 5f
cfp110 qfp110 0 5f
vdrp120 drp120 0 pwl(0 0 4.070n 0 4.170n {vdd})
vdfp120 dfp120 0 pwl(0 {vdd} 4.070n {vdd} 4.170n 0)
xrp120 drp120 g qrp120 vpwr 0 lat_1
xfp120 dfp120 g qfp120 vpwr 0 lat_1
crp120 qrp120 0 5f
cfp120 qfp120 0 5f
vdrp130 drp130 0 pwl(0 0 4.080n 0 4.180n {vdd})
vdfp130 dfp130 0 pwl(0 {vdd} 4.080n {vdd} 4.180n 0)
xrp130 drp130 g qrp130 vpwr 0 lat_1
xfp130 dfp130 g qfp130 vpwr 0 lat_1
crp130 qrp130 0 5f
cfp130 qfp130 0 5f
vdrp140 drp140 0 pwl(0 0 4.090n 0 4.190n {vdd})
vdfp140 dfp140 0 pwl(0 {vdd} 4.090n {vdd} 4.190n 0)
xrp140 drp140 g qrp140 vpwr 0 lat_1
xfp140 dfp140 g qfp140 vpwr 0 lat_1
crp140 qrp140 0 5f
cfp140 qfp140 0 5f
vdrp150 drp150 0 pwl(0 0 4.100n 0 4.200n {vdd})
vdfp150 dfp150 0 pwl(0 {vdd} 4.100n {vdd} 4.200n 0)
xrp150 drp150 g qrp150 vpwr 0 lat_1
xfp150 dfp150 g qfp150 vpwr 0 lat_1
crp150 qrp150 0 5f
cfp150 qfp150 0 5f
vdrp160 drp160 0 pwl(0 0 4.110n 0 4.210n {vdd})
vdfp160 dfp160 0 pwl(0 {vdd} 4.110n {vdd} 4.210n 0)
xrp160 drp160 g qrp160 vpwr 0 lat_1
xfp160 dfp160 g qfp160 vpwr 0 lat_1
crp160 qrp160 0 5f
cfp160 qfp160 0 5f
vdrp170 drp170 0 pwl(0 0 4.120n 0 4.220n {vdd})
vdfp170 dfp170 0 pwl(0 {vdd} 4.120n {vdd} 4.220n 0)
xrp170 drp170 g qrp170 vpwr 0 lat_1
xfp170 dfp170 g qfp170 vpwr 0 lat_1
crp170 qrp170 0 5f
cfp170 qfp170 0 5f
vdrp180 drp180 0 pwl(0 0 4.130n 0 4.230n {vdd})
vdfp180 dfp180 0 pwl(0 {vdd} 4.130n {vdd} 4.230n 0)
xrp180 drp180 g qrp180 vpwr 0 lat_1
xfp180 dfp180 g qfp180 vpwr 0 lat_1
crp180 qrp180 0 5f
cfp180 qfp180 0 5f
vdrp190 drp190 0 pwl(0 0 4.140n 0 4.240n {vdd})
vdfp190 dfp190 0 pwl(0 {vdd} 4.140n {vdd} 4.240n 0)
xrp190 drp190 g qrp190 vpwr 0 lat_1
xfp190 dfp190 g qfp190 vpwr 0 lat_1
crp190 qrp190 0 5f
cfp190 qfp190 0 5f
vdrp200 drp200 0 pwl(0 0 4.150n 0 4.250n {vdd})
vdfp200 dfp200 0 pwl(0 {vdd} 4.150n {vdd} 4.250n 0)
xrp200 drp200 g qrp200 vpwr 0 lat_1
xfp200 dfp200 g qfp200 vpwr 0 lat_1
crp200 qrp200 0 5f
cfp200 qfp200 0 5f
vdrp210 drp210 0 pwl(0 0 4.160n 0 4.260n {vdd})
vdfp210 dfp210 0 pwl(0 {vdd} 4.160n {vdd} 4.260n 0)
xrp210 drp210 g qrp210 vpwr 0 lat_1
xfp210 dfp210 g qfp210 vpwr 0 lat_1
crp210 qrp210 0 5f
cfp210 qfp210 0 5f
vdrp220 drp220 0 pwl(0 0 4.170n 0 4.270n {vdd})
vdfp220 dfp220 0 pwl(0 {vdd} 4.170n {vdd} 4.270n 0)
xrp220 drp220 g qrp220 vpwr 0 lat_1
xfp220 dfp220 g qfp220 vpwr 0 lat_1
crp220 qrp220 0 5f
cfp220 qfp220 0 5f
vdrp230 drp230 0 pwl(0 0 4.180n 0 4.280n {vdd})
vdfp230 dfp230 0 pwl(0 {vdd} 4.180n {vdd} 4.280n 0)
xrp230 drp230 g qrp230 vpwr 0 lat_1
xfp230 dfp230 g qfp230 vpwr 0 lat_1
crp230 qrp230 0 5f
cfp230 qfp230 0 5f
vdrp240 drp240 0 pwl(0 0 4.190n 0 4.290n {vdd})
vdfp240 dfp240 0 pwl(0 {vdd} 4.190n {vdd} 4.290n 0)
xrp240 drp240 g qrp240 vpwr 0 lat_1
xfp240 dfp240 g qfp240 vpwr 0 lat_1
crp240 qrp240 0 5f
cfp240 qfp240 0 5f
vdrp250 drp250 0 pwl(0 0 4.200n 0 4.300n {vdd})
vdfp250 dfp250 0 pwl(0 {vdd} 4.200n {vdd} 4.300n 0)
xrp250 drp250 g qrp250 vpwr 0 lat_1
xfp250 dfp250 g qfp250 vpwr 0 lat_1
crp250 qrp250 0 5f
cfp250 qfp250 0 5f
vdrp260 drp260 0 pwl(0 0 4.210n 0 4.310n {vdd})
vdfp260 dfp260 0 pwl(0 {vdd} 4.210n {vdd} 4.310n 0)
xrp260 drp260 g qrp260 vpwr 0 lat_1
xfp260 dfp260 g qfp260 vpwr 0 lat_1
crp260 qrp260 0 5f
cfp260 qfp260 0 5f
vdrp270 drp270 0 pwl(0 0 4.220n 0 4.320n {vdd})
vdfp270 dfp270 0 pwl(0 {vdd} 4.220n {vdd} 4.320n 0)
xrp270 drp270 g qrp270 vpwr 0 lat_1
xfp270 dfp270 g qfp270 vpwr 0 lat_1
crp270 qrp270 0 5f
cfp270 qfp270 0 5f
vdrp280 drp280 0 pwl(0 0 4.230n 0 4.330n {vdd})
vdfp280 dfp280 0 pwl(0 {vdd} 4.230n {vdd} 4.330n 0)
xrp280 drp280 g qrp280 vpwr 0 lat_1
xfp280 dfp280 g qfp280 vpwr 0 lat_1
crp280 qrp280 0 5f
cfp280 qfp280 0 5f
vdrp290 drp290 0 pwl(0 0 4.240n 0 4.340n {vdd})
vdfp290 dfp290 0 pwl(0 {vdd} 4.240n {vdd} 4.340n 0)
xrp290 drp290 g qrp290 vpwr 0 lat_1
xfp290 dfp290 g qfp290 vpwr 0 lat_1
crp290 qrp290 0 5f
cfp290 qfp290 0 5f
vdrp300 drp300 0 pwl(0 0 4.250n 0 4.350n {vdd})
vdfp300 dfp300 0 pwl(0 {vdd} 4.250n {vdd} 4.350n 0)
xrp300 drp300 g qrp300 vpwr 0 lat_1
xfp300 dfp300 g qfp300 vpwr 0 lat_1
crp300 qrp300 0 5f
cfp300 qfp300 0 5f

.control
set noaskquit
set num_threads=1
tran 1p 7n
meas tran rise_m300 find v(qrm300) at=7n
meas tran fall_m300 find v(qfm300) at=7n
meas tran rise_peak_m300 max v(qrm300) from=4.0n to=7n
meas tran fall_dip_m300 min v(qfm300) from=4.0n to=7n
meas tran rise_m290 find v(qrm290) at=7n
meas tran fall_m290 find v(qfm290) at=7n
meas tran rise_peak_m290 max v(qrm290) from=4.0n to=7n
meas tran fall_dip_m290 min v(qfm290) from=4.0n to=7n
meas tran rise_m280 find v(qrm280) at=7n
meas tran fall_m280 find v(qfm280) at=7n
meas tran rise_peak_m280 max v(qrm280) from=4.0n to=7n
meas tran fall_dip_m280 min v(qfm280) from=4.0n to=7n
meas tran rise_m270 find v(qrm270) at=7n
meas tran fall_m270 find v(qfm270) at=7n
meas tran rise_peak_m270 max v(qrm270) from=4.0n to=7n
meas tran fall_dip_m270 min v(qfm270) from=4.0n to=7n
meas tran rise_m260 find v(qrm260) at=7n
meas tran fall_m260 find v(qfm260) at=7n
meas tran rise_peak_m260 max v(qrm260) from=4.0n to=7n
meas tran fall_dip_m260 min v(qfm260) from=4.0n to=7n
meas tran rise_m250 find v(qrm250) at=7n
meas tran fall_m250 find v(qfm250) at=7n
meas tran rise_peak_m250 max v(qrm250) from=4.0n to=7n
meas tran fall_dip_m250 min v(qfm250) from=4.0n to=7n
meas tran rise_m240 find v(qrm240) at=7n
meas tran fall_m240 find v(qfm240) at=7n
meas tran rise_peak_m240 max v(qrm240) from=4.0n to=7n
meas tran fall_dip_m240 min v(qfm240) from=4.0n to=7n
meas tran rise_m230 find v(qrm230) at=7n
meas tran fall_m230 find v(qfm230) at=7n
meas tran rise_peak_m230 max v(qrm230) from=4.0n to=7n
meas tran fall_dip_m230 min v(qfm230) from=4.0n to=7n
meas tran rise_m220 find v(qrm220) at=7n
meas tran fall_m220 find v(qfm220) at=7n
meas tran rise_peak_m220 max v(qrm220) from=4.0n to=7n
meas tran fall_dip_m220 min v(qfm220) from=4.0n to=7n
meas tran rise_m210 find v(qrm210) at=7n
meas tran fall_m210 find v(qfm210) at=7n
meas tran rise_peak_m210 max v(qrm210) from=4.0n to=7n
meas tran fall_dip_m210 min v(qfm210) from=4.0n to=7n
meas tran rise_m200 find v(qrm200) at=7n
meas tran fall_m200 find v(qfm200) at=7n
meas tran rise_peak_m200 max v(qrm200) from=4.0n to=7n
meas tran fall_dip_m200 min v(qfm200) from=4.0n to=7n
meas tran rise_m190 find v(qrm190) at=7n
meas tran fall_m190 find v(qfm190) at=7n
meas tran rise_peak_m190 max v(qrm190) from=4.0n to=7n
meas tran fall_dip_m190 min v(qfm190) from=4.0n to=7n
meas tran rise_m180 find v(qrm180) at=7n
meas tran fall_m180 find v(qfm180) at=7n
meas tran rise_peak_m180 max v(qrm180) from=4.0n to=7n
meas tran fall_dip_m180 min v(qfm180) from=4.0n to=7n
meas tran rise_m170 find v(qrm170) at=7n
meas tran fall_m170 find v(qfm170) at=7n
meas tran rise_peak_m170 max v(qrm170) from=4.0n to=7n
meas tran fall_dip_m170 min v(qfm170) from=4.0n to=7n
meas tran rise_m160 find v(qrm160) at=7n
meas tran fall_m160 find v(qfm160) at=7n
meas tran rise_peak_m160 max v(qrm160) from=4.0n to=7n
meas tran fall_dip_m160 min v(qfm160) from=4.0n to=7n
meas tran rise_m150 find v(qrm150) at=7n
meas tran fall_m150 find v(qfm150) at=7n
meas tran rise_peak_m150 max v(qrm150) from=4.0n to=7n
meas tran fall_dip_m150 min v(qfm150) from=4.0n to=7n
meas tran rise_m140 find v(qrm140) at=7n
meas tran fall_m140 find v(qfm140) at=7n
meas tran rise_peak_m140 max v(qrm140) from=4.0n to=7n
meas tran fall_dip_m140 min v(qfm140) from=4.0n to=7n
meas tran rise_m130 find v(qrm130) at=7n
meas tran fall_m130 find v(qfm130) at=7n
meas tran rise_peak_m130 max v(qrm130) from=4.0n to=7n
meas tran fall_dip_m130 min v(qfm130) from=4.0n to=7n
meas tran rise_m120 find v(qrm120) at=7n
meas tran fall_m120 find v(qfm120) at=7n
meas tran rise_peak_m120 max v(qrm120) from=4.0n to=7n
meas tran fall_dip_m120 min v(qfm120) from=4.0n to=7n
meas tran rise_m110 find v(qrm110) at=7n
meas tran fall_m110 find v(qfm110) at=7n
meas tran rise_peak_m110 max v(qrm110) from=4.0n to=7n
meas tran fall_dip_m110 min v(qfm110) from=4.0n to=7n
meas tran rise_m100 find v(qrm100) at=7n
meas tran fall_m100 find v(qfm100) at=7n
meas tran rise_peak_m100 max v(qrm100) from=4.0n to=7n
meas tran fall_dip_m100 min v(qfm100) from=4.0n to=7n
meas tran rise_m90 find v(qrm90) at=7n
meas tran fall_m90 find v(qfm90) at=7n
meas tran rise_peak_m90 max v(qrm90) from=4.0n to=7n
meas tran fall_dip_m90 min v(qfm90) from=4.0n to=7n
meas tran rise_m80 find v(qrm80) at=7n
meas tran fall_m80 find v(qfm80) at=7n
meas tran rise_peak_m80 max v(qrm80) from=4.0n to=7n
meas tran fall_dip_m80 min v(qfm80) from=4.0n to=7n
meas tran rise_m70 find v(qrm70) at=7n
meas tran fall_m70 find v(qfm70) at=7n
meas tran rise_peak_m70 max v(qrm70) from=4.0n to=7n
meas tran fall_dip_m70 min v(qfm70) from=4.0n to=7n
meas tran rise_m60 find v(qrm60) at=7n
meas tran fall_m60 find v(qfm60) at=7n
meas tran rise_peak_m60 max v(qrm60) from=4.0n to=7n
meas tran fall_dip_m60 min v(qfm60) from=4.0n to=7n
meas tran rise_m50 find v(qrm50) at=7n
meas tran fall_m50 find v(qfm50) at=7n
meas tran rise_peak_m50 max v(qrm50) from=4.0n to=7n
meas tran fall_dip_m50 min v(qfm50) from=4.0n to=7n
meas tran rise_m40 find v(qrm40) at=7n
meas tran fall_m40 find v(qfm40) at=7n
meas tran rise_peak_m40 max v(qrm40) from=4.0n to=7n
meas tran fall_dip_m40 min v(qfm40) from=4.0n to=7n
meas tran rise_m30 find v(qrm30) at=7n
meas tran fall_m30 find v(qfm30) at=7n
meas tran rise_peak_m30 max v(qrm30) from=4.0n to=7n
meas tran fall_dip_m30 min v(qfm30) from=4.0n to=7n
meas tran rise_m20 find v(qrm20) at=7n
meas tran fall_m20 find v(qfm20) at=7n
meas tran rise_peak_m20 max v(qrm20) from=4.0n to=7n
meas tran fall_dip_m20 min v(qfm20) from=4.0n to=7n
meas tran rise_m10 find v(qrm10) at=7n
meas tran fall_m10 find v(qfm10) at=7n
meas tran rise_peak_m10 max v(qrm10) from=4.0n to=7n
meas tran fall_dip_m10 min v(qfm10) from=4.0n to=7n
meas tran rise_p0 find v(qrp0) at=7n
meas tran fall_p0 find v(qfp0) at=7n
meas tran rise_peak_p0 max v(qrp0) from=4.0n to=7n
meas tran fall_dip_p0 min v(qfp0) from=4.0n to=7n
meas tran rise_p10 find v(qrp10) at=7n
meas tran fall_p10 find v(qfp10) at=7n
meas tran rise_peak_p10 max v(qrp10) from=4.0n to=7n
meas tran fall_dip_p10 min v(qfp10) from=4.0n to=7n
meas tran rise_p20 find v(qrp20) at=7n
meas tran fall_p20 find v(qfp20) at=7n
meas tran rise_peak_p20 max v(qrp20) from=4.0n to=7n
meas tran fall_dip_p20 min v(qfp20) from=4.0n to=7n
meas tran rise_p30 find v(qrp30) at=7n
meas tran fall_p30 find v(qfp30) at=7n
meas tran rise_peak_p30 max v(qrp30) from=4.0n to=7n
meas tran fall_dip_p30 min v(qfp30) from=4.0n to=7n
meas tran rise_p40 find v(qrp40) at=7n
meas tran fall_p40 find v(qfp40) at=7n
meas tran rise_peak_p40 max v(qrp40) from=4.0n to=7n
meas tran fall_dip_p40 min v(qfp40) from=4.0n to=7n
meas tran rise_p50 find v(qrp50) at=7n
meas tran fall_p50 find v(qfp50) at=7n
meas tran rise_peak_p50 max v(qrp50) from=4.0n to=7n
meas tran fall_dip_p50 min v(qfp50) from=4.0n to=7n
meas tran rise_p60 find v(qrp60) at=7n
meas tran fall_p60 find v(qfp60) at=7n
meas tran rise_peak_p60 max v(qrp60) from=4.0n to=7n
meas tran fall_dip_p60 min v(qfp60) from=4.0n to=7n
meas tran rise_p70 find v(qrp70) at=7n
meas tran fall_p70 find v(qfp70) at=7n
meas tran rise_peak_p70 max v(qrp70) from=4.0n to=7n
meas tran fall_dip_p70 min v(qfp70) from=4.0n to=7n
meas tran rise_p80 find v(qrp80) at=7n
meas tran fall_p80 find v(qfp80) at=7n
meas tran rise_peak_p80 max v(qrp80) from=4.0n to=7n
meas tran fall_dip_p80 min v(qfp80) from=4.0n to=7n
meas tran rise_p90 find v(qrp90) at=7n
meas tran fall_p90 find v(qfp90) at=7n
meas tran rise_peak_p90 max v(qrp90) from=4.0n to=7n
meas tran fall_dip_p90 min v(qfp90) from=4.0n to=7n
meas tran rise_p100 find v(qrp100) at=7n
meas tran fall_p100 find v(qfp100) at=7n
meas tran rise_peak_p100 max v(qrp100) from=4.0n to=7n
meas tran fall_dip_p100 min v(qfp100) from=4.0n to=7n
meas tran rise_p110 find v(qrp110) at=7n
meas tran fall_p110 find v(qfp110) at=7n
meas tran rise_peak_p110 max v(qrp110) from=4.0n to=7n
meas tran fall_dip_p110 min v(qfp110) from=4.0n to=7n
meas tran rise_p120 find v(qrp120) at=7n
meas tran fall_p120 find v(qfp120) at=7n
meas tran rise_peak_p120 max v(qrp120) from=4.0n to=7n
meas tran fall_dip_p120 min v(qfp120) from=4.0n to=7n
meas tran rise_p130 find v(qrp130) at=7n
meas tran fall_p130 find v(qfp130) at=7n
meas tran rise_peak_p130 max v(qrp130) from=4.0n to=7n
meas tran fall_dip_p130 min v(qfp130) from=4.0n to=7n
meas tran rise_p140 find v(qrp140) at=7n
meas tran fall_p140 find v(qfp140) at=7n
meas tran rise_peak_p140 max v(qrp140) from=4.0n to=7n
meas tran fall_dip_p140 min v(qfp140) from=4.0n to=7n
meas tran rise_p150 find v(qrp150) at=7n
meas tran fall_p150 find v(qfp150) at=7n
meas tran rise_peak_p150 max v(qrp150) from=4.0n to=7n
meas tran fall_dip_p150 min v(qfp150) from=4.0n to=7n
meas tran rise_p160 find v(qrp160) at=7n
meas tran fall_p160 find v(qfp160) at=7n
meas tran rise_peak_p160 max v(qrp160) from=4.0n to=7n
meas tran fall_dip_p160 min v(qfp160) from=4.0n to=7n
meas tran rise_p170 find v(qrp170) at=7n
meas tran fall_p170 find v(qfp170) at=7n
meas tran rise_peak_p170 max v(qrp170) from=4.0n to=7n
meas tran fall_dip_p170 min v(qfp170) from=4.0n to=7n
meas tran rise_p180 find v(qrp180) at=7n
meas tran fall_p180 find v(qfp180) at=7n
meas tran rise_peak_p180 max v(qrp180) from=4.0n to=7n
meas tran fall_dip_p180 min v(qfp180) from=4.0n to=7n
meas tran rise_p190 find v(qrp190) at=7n
meas tran fall_p190 find v(qfp190) at=7n
meas tran rise_peak_p190 max v(qrp190) from=4.0n to=7n
meas tran fall_dip_p190 min v(qfp190) from=4.0n to=7n
meas tran rise_p200 find v(qrp200) at=7n
meas tran fall_p200 find v(qfp200) at=7n
meas tran rise_peak_p200 max v(qrp200) from=4.0n to=7n
meas tran fall_dip_p200 min v(qfp200) from=4.0n to=7n
meas tran rise_p210 find v(qrp210) at=7n
meas tran fall_p210 find v(qfp210) at=7n
meas tran rise_peak_p210 max v(qrp210) from=4.0n to=7n
meas tran fall_dip_p210 min v(qfp210) from=4.0n to=7n
meas tran rise_p220 find v(qrp220) at=7n
meas tran fall_p220 find v(qfp220) at=7n
meas tran rise_peak_p220 max v(qrp220) from=4.0n to=7n
meas tran fall_dip_p220 min v(qfp220) from=4.0n to=7n
meas tran rise_p230 find v(qrp230) at=7n
meas tran fall_p230 find v(qfp230) at=7n
meas tran rise_peak_p230 max v(qrp230) from=4.0n to=7n
meas tran fall_dip_p230 min v(qfp230) from=4.0n to=7n
meas tran rise_p240 find v(qrp240) at=7n
meas tran fall_p240 find v(qfp240) at=7n
meas tran rise_peak_p240 max v(qrp240) from=4.0n to=7n
meas tran fall_dip_p240 min v(qfp240) from=4.0n to=7n
meas tran rise_p250 find v(qrp250) at=7n
meas tran fall_p250 find v(qfp250) at=7n
meas tran rise_peak_p250 max v(qrp250) from=4.0n to=7n
meas tran fall_dip_p250 min v(qfp250) from=4.0n to=7n
meas tran rise_p260 find v(qrp260) at=7n
meas tran fall_p260 find v(qfp260) at=7n
meas tran rise_peak_p260 max v(qrp260) from=4.0n to=7n
meas tran fall_dip_p260 min v(qfp260) from=4.0n to=7n
meas tran rise_p270 find v(qrp270) at=7n
meas tran fall_p270 find v(qfp270) at=7n
meas tran rise_peak_p270 max v(qrp270) from=4.0n to=7n
meas tran fall_dip_p270 min v(qfp270) from=4.0n to=7n
meas tran rise_p280 find v(qrp280) at=7n
meas tran fall_p280 find v(qfp280) at=7n
meas tran rise_peak_p280 max v(qrp280) from=4.0n to=7n
meas tran fall_dip_p280 min v(qfp280) from=4.0n to=7n
meas tran rise_p290 find v(qrp290) at=7n
meas tran fall_p290 find v(qfp290) at=7n
meas tran rise_peak_p290 max v(qrp290) from=4.0n to=7n
meas tran fall_dip_p290 min v(qfp290) from=4.0n to=7n
meas tran rise_p300 find v(qrp300) at=7n
meas tran fall_p300 find v(qfp300) at=7n
meas tran rise_peak_p300 max v(qrp300) from=4.0n to=7n
meas tran fall_dip_p300 min v(qfp300) from=4.0n to=7n
echo "latches = 122"
quit 0
.endc
.end
