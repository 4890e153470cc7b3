************************************************************************
* bench.cir  single-input toggle bench of the sizing runs
************************************************************************

.lib ${models} ${section}
.include ${stdcell}
.include ${dut}

.temp ${temp}

* supplies
VDUT   vdut   0 ${vdd}
VBENCH vbench 0 ${vdd}

* input ramps and buffers
${drivers}

* cell under test
${instance}

* output loads
${loads}

.control
set num_threads=1
tran 5p ${tstop} 0 10p
${measures}
.endc

.end
