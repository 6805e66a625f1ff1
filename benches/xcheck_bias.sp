* Bias cross-check bench (nodebridge/xcheck_bias.py fills in the dollar fields).
* $bias_cell driving the tail of one $buf_cell (outputs loaded by a second
* one), corner $corner, run $run.
* Independent second measurement: every supply lead of every cell has its
* own supply source (no sense sources); DC figures from a DC sweep of SLEEP,
* times and device stress from transients written with wrdata.
.lib cornerMOSlv.lib $mos
.lib cornerMOShv.lib $mos
.lib cornerHBT.lib $hbt
.lib cornerRES.lib $res
.temp $temp
.include bias_cell.sp
.include buf_cell.sp

* CML supply (VCC) and CMOS supply (VDD), one source per cell
VCCB vccb 0 DC $vcc
VCCD vccd 0 DC $vcc
VCCL vccl 0 DC $vcc
VDDB vddb 0 DC $vdd
VDDD vddd 0 DC $vdd
VDDL vddl 0 DC $vdd

* SLEEP (CMOS level, low = standby) and the held differential input
VSLEEP sleep 0 $sleep
VA a 0 DC $va
VAN an 0 DC $van

* the DUT's outputs reach the load's inputs through 0 V sources (their current
* is the load's input current, for the DUT's current balance)
VLA y la DC 0
VLAN yn lan DC 0
$dut_vss_source
$bias_instance
$dut_instance
$load_instance

* the bias off is the starting guess of every run
.nodeset v(vbn)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
$command
wrdata $outfile $vectors
quit
.endc
.end
