* Crosscheck bench (nodebridge/crosscheck.py fills in the dollar fields).
* Cell $cell, corner $corner, analysis $analysis.
* Independent second measurement: swing, tail current, power and headroom
* from .op with the input held at one state per run; standby supply currents
* from .op with the bias off; timing and device stress from a PWL transient,
* the maximum rate from transients of an alternating pattern at a fixed list
* of bit rates, all exported with wrdata.
.lib cornerMOSlv.lib $mos
.lib cornerMOShv.lib $mos
.lib cornerHBT.lib $hbt
.lib cornerRES.lib $res
.temp $temp
.include dut.sp
$driver_include

VCC vcc 0 DC $vcc
VDD vdd 0 DC $vdd

* Ideal differential input: high = CML supply, low = supply - swing (it
* drives the DUT, or in the ecl bench the driver stage XDRV).
VA $src_p 0 $va
VAN $src_n 0 $van

* Bias line: ideal tail current into a diode-connected device of the DUT
* tail's model and size (the reference mirror).  In the standby run the
* mirror is left out ($$mirror comments it out) and a 0 V source holds VBN
* on the ground net ($$sleep enables it), so every tail is off.
${mirror}IBIAS vcc vbn DC $itail
${mirror}XMB vbn vbn 0 0 $tail_model w=$mos_w l=$mos_l ng=$mos_ng
${sleep}VSLEEP vbn 0 DC 0

* The DUT's VCC and VDD leads run through 0 V sources that measure its
* supply currents, its VSS lead through one that measures its ground current.
VCCMEAS vcc vcc_dut DC 0
VDDMEAS vdd vdd_dut DC 0
VMEAS vss_dut 0 DC 0
VLOADSS vss_load 0 DC 0

* Stages: [driver,] DUT, one identical stage as the DUT's load.
$stages

* Start guess for the held input state.
.nodeset $nodeset

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
$command
quit
.endc
.end
