* run at tt, 1.2 V, 27 C
.option seed=1 reltol=1e-4 method=gear
.temp 27
.param vdd=1.2
.param vin=0.6
.include cells.spice
.param code=32
.param bit5={floor(code/32)%2} bit4={floor(code/16)%2} bit3={floor(code/8)%2}
.param cload=100p
cload vout 0 {cload}
.param load_range=0
vrange range_source 0 {load_range*vdd}
.param vin=0.75
.param vin=0.6
.end
