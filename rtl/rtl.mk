# Verilator library of the calibration logic for d_cosim
#
# vlnggen names its output after a .v source only, so for .sv sources it writes ".so" in
# its working folder, which is renamed here.

COSIM_SOURCES := rtl/alcub_cal_cosim.sv rtl/alcub_cal.sv

build/alcub_cal_cosim.so: $(COSIM_SOURCES)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice -b vlnggen -- --top-module alcub_cal_cosim $(addprefix ../../,$(COSIM_SOURCES)) > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	test -f build/cosim/.so || (cat build/cosim/vlnggen.log; false)
	mv build/cosim/.so $@
