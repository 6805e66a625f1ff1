* Crosscheck bench (nodebridge/crosscheck.py fills in the dollar fields).
* Cell $cell, corner $corner, analysis $analysis.
* Independent second measurement: swing, tail current and power from .op with
* the input held at one state per run; standby supply current from .op with
* the bias off; timing and device stress from a PWL transient exported with
* wrdata.
.lib cornerMOSlv.lib $mos
.lib cornerHBT.lib $hbt
.lib cornerRES.lib $res
.temp $temp
.include dut.sp

VCC vcc 0 DC $vcc

* Ideal differential input: high = CML supply, low = supply - swing.
VA a 0 $va
VAN an 0 $van

* Bias line: ideal tail current into a diode-connected nmos of the tail
* device's size (the reference mirror).  In the standby run the mirror is
* left out ($$mirror comments it out) and a 0 V source holds VBN on the
* ground net ($$sleep enables it), so the tails of DUT and load are off.
${mirror}IBIAS vcc vbn DC $itail
${mirror}XMB vbn vbn 0 0 sg13_lv_nmos w=$mos_w l=$mos_l ng=$mos_ng
${sleep}VSLEEP vbn 0 DC 0

* DUT; its VCC lead runs through a 0 V source that measures its supply
* current, its VSS lead through one that measures the tail current.
VCCMEAS vcc vcc_dut DC 0
VMEAS vss_dut 0 DC 0
XDUT $dut_nets $cell

* One identical stage as the load of the DUT outputs.
VLOADSS vss_load 0 DC 0
XLOAD $load_nets $cell

* Start guess for the held input state.
.nodeset $nodeset

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
$command
wrdata $outfile $vectors
quit
.endc
.end
