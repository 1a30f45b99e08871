* Differential DAC at the rollover codes, each after a reset
.include ../spice/dac_side.spice

.param vcm=0.45
* Gear integration: trapezoidal rings on the floating top plates and leaves
* tens of uV on a code at this tolerance.
.option num_threads=1 method=gear reltol=1e-3 trtol=20

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 20
vcmsrc vcm_src 0 {vcm}
rcm vcm_src vcm 200

* INPUTS
* samp stays low, so the inputs only load the gates.
vinp vinp_src 0 {vcm}
rinp vinp_src vinp 1k
vinn vinn_src 0 {vcm}
rinn vinn_src vinn 1k

* TIMING, 200 ns A CODE
* drv stays high, so the drivers hold every plate. The reset is taken with P on
* 512 and N on 480 (the MSB half of the first trial, LSB plates at ground), which
* keeps top and mid near their conversion range. rst is high until 100 ns, the code is
* applied at 102 ns and the top plates are read at 196 ns.
vrst rst_src 0 pulse(0 {vdd} 0n 1n 1n 99n 200n)
rrst rst_src rst_in 50
* Time marks only: the breakpoints of this source make the solver take short
* steps before rst falls, so the charge held on top is solved to about 1 uV.
* With long steps through the reset the held value wanders by tens of uV.
vmark mark 0 pulse(0 1 90n 5n 5n 1n 200n)
rmark mark 0 1k
vsamp samp_src 0 0
rsamp samp_src samp_in 50
vdrv drv_src 0 pwl(0 0 1n {vdd})
rdrv drv_src drv_in 50

* CODES
* 0, then 32m - 1 and 32m for m = 1 to 31, then 1023. P takes the code and N
* its complement. One source serves the five LSB buffers of a side, because
* those bits are equal at every rollover code.
vp9 p9_in_src 0 pwl(0 {vdd} 102n {vdd} 103n 0 200n 0 201n {vdd} 302n {vdd} 303n 0
+ 400n 0 401n {vdd} 502n {vdd} 503n 0 600n 0 601n {vdd} 702n {vdd} 703n 0
+ 800n 0 801n {vdd} 902n {vdd} 903n 0 1000n 0 1001n {vdd} 1102n {vdd} 1103n 0
+ 1200n 0 1201n {vdd} 1302n {vdd} 1303n 0 1400n 0 1401n {vdd} 1502n {vdd} 1503n 0
+ 1600n 0 1601n {vdd} 1702n {vdd} 1703n 0 1800n 0 1801n {vdd} 1902n {vdd} 1903n 0
+ 2000n 0 2001n {vdd} 2102n {vdd} 2103n 0 2200n 0 2201n {vdd} 2302n {vdd} 2303n 0
+ 2400n 0 2401n {vdd} 2502n {vdd} 2503n 0 2600n 0 2601n {vdd} 2702n {vdd} 2703n 0
+ 2800n 0 2801n {vdd} 2902n {vdd} 2903n 0 3000n 0 3001n {vdd} 3102n {vdd} 3103n 0
+ 3200n 0 3201n {vdd} 3302n {vdd} 3303n 0 3400n 0 3401n {vdd} 3502n {vdd} 3503n 0
+ 3600n 0 3601n {vdd} 3702n {vdd} 3703n 0 3800n 0 3801n {vdd} 3902n {vdd} 3903n 0
+ 4000n 0 4001n {vdd} 4102n {vdd} 4103n 0 4200n 0 4201n {vdd} 4302n {vdd} 4303n 0
+ 4400n 0 4401n {vdd} 4502n {vdd} 4503n 0 4600n 0 4601n {vdd} 4702n {vdd} 4703n 0
+ 4800n 0 4801n {vdd} 4902n {vdd} 4903n 0 5000n 0 5001n {vdd} 5102n {vdd} 5103n 0
+ 5200n 0 5201n {vdd} 5302n {vdd} 5303n 0 5400n 0 5401n {vdd} 5502n {vdd} 5503n 0
+ 5600n 0 5601n {vdd} 5702n {vdd} 5703n 0 5800n 0 5801n {vdd} 5902n {vdd} 5903n 0
+ 6000n 0 6001n {vdd} 6102n {vdd} 6103n 0 6200n 0 6201n {vdd} 6302n {vdd} 6303n 0
+ 6400n 0 6401n {vdd})
rp9 p9_in_src p9_in 50
vp8 p8_in_src 0 pwl(0 0 3302n 0 3303n {vdd} 3400n {vdd} 3401n 0 3502n 0 3503n {vdd}
+ 3600n {vdd} 3601n 0 3702n 0 3703n {vdd} 3800n {vdd} 3801n 0 3902n 0 3903n {vdd}
+ 4000n {vdd} 4001n 0 4102n 0 4103n {vdd} 4200n {vdd} 4201n 0 4302n 0 4303n {vdd}
+ 4400n {vdd} 4401n 0 4502n 0 4503n {vdd} 4600n {vdd} 4601n 0 4702n 0 4703n {vdd}
+ 4800n {vdd} 4801n 0 4902n 0 4903n {vdd} 5000n {vdd} 5001n 0 5102n 0 5103n {vdd}
+ 5200n {vdd} 5201n 0 5302n 0 5303n {vdd} 5400n {vdd} 5401n 0 5502n 0 5503n {vdd}
+ 5600n {vdd} 5601n 0 5702n 0 5703n {vdd} 5800n {vdd} 5801n 0 5902n 0 5903n {vdd}
+ 6000n {vdd} 6001n 0 6102n 0 6103n {vdd} 6200n {vdd} 6201n 0 6302n 0 6303n {vdd}
+ 6400n {vdd} 6401n 0 9702n 0 9703n {vdd} 9800n {vdd} 9801n 0 9902n 0 9903n {vdd}
+ 10000n {vdd} 10001n 0 10102n 0 10103n {vdd} 10200n {vdd} 10201n 0
+ 10302n 0 10303n {vdd} 10400n {vdd} 10401n 0 10502n 0 10503n {vdd}
+ 10600n {vdd} 10601n 0 10702n 0 10703n {vdd} 10800n {vdd} 10801n 0
+ 10902n 0 10903n {vdd} 11000n {vdd} 11001n 0 11102n 0 11103n {vdd}
+ 11200n {vdd} 11201n 0 11302n 0 11303n {vdd} 11400n {vdd} 11401n 0
+ 11502n 0 11503n {vdd} 11600n {vdd} 11601n 0 11702n 0 11703n {vdd}
+ 11800n {vdd} 11801n 0 11902n 0 11903n {vdd} 12000n {vdd} 12001n 0
+ 12102n 0 12103n {vdd} 12200n {vdd} 12201n 0 12302n 0 12303n {vdd}
+ 12400n {vdd} 12401n 0 12502n 0 12503n {vdd} 12600n {vdd} 12601n 0
+ 12702n 0 12703n {vdd})
rp8 p8_in_src p8_in 50
vp7 p7_in_src 0 pwl(0 0 1702n 0 1703n {vdd} 1800n {vdd} 1801n 0 1902n 0 1903n {vdd}
+ 2000n {vdd} 2001n 0 2102n 0 2103n {vdd} 2200n {vdd} 2201n 0 2302n 0 2303n {vdd}
+ 2400n {vdd} 2401n 0 2502n 0 2503n {vdd} 2600n {vdd} 2601n 0 2702n 0 2703n {vdd}
+ 2800n {vdd} 2801n 0 2902n 0 2903n {vdd} 3000n {vdd} 3001n 0 3102n 0 3103n {vdd}
+ 3200n {vdd} 3201n 0 4902n 0 4903n {vdd} 5000n {vdd} 5001n 0 5102n 0 5103n {vdd}
+ 5200n {vdd} 5201n 0 5302n 0 5303n {vdd} 5400n {vdd} 5401n 0 5502n 0 5503n {vdd}
+ 5600n {vdd} 5601n 0 5702n 0 5703n {vdd} 5800n {vdd} 5801n 0 5902n 0 5903n {vdd}
+ 6000n {vdd} 6001n 0 6102n 0 6103n {vdd} 6200n {vdd} 6201n 0 6302n 0 6303n {vdd}
+ 6400n {vdd} 6401n 0 8102n 0 8103n {vdd} 8200n {vdd} 8201n 0 8302n 0 8303n {vdd}
+ 8400n {vdd} 8401n 0 8502n 0 8503n {vdd} 8600n {vdd} 8601n 0 8702n 0 8703n {vdd}
+ 8800n {vdd} 8801n 0 8902n 0 8903n {vdd} 9000n {vdd} 9001n 0 9102n 0 9103n {vdd}
+ 9200n {vdd} 9201n 0 9302n 0 9303n {vdd} 9400n {vdd} 9401n 0 9502n 0 9503n {vdd}
+ 9600n {vdd} 9601n 0 11302n 0 11303n {vdd} 11400n {vdd} 11401n 0
+ 11502n 0 11503n {vdd} 11600n {vdd} 11601n 0 11702n 0 11703n {vdd}
+ 11800n {vdd} 11801n 0 11902n 0 11903n {vdd} 12000n {vdd} 12001n 0
+ 12102n 0 12103n {vdd} 12200n {vdd} 12201n 0 12302n 0 12303n {vdd}
+ 12400n {vdd} 12401n 0 12502n 0 12503n {vdd} 12600n {vdd} 12601n 0
+ 12702n 0 12703n {vdd})
rp7 p7_in_src p7_in 50
vp6 p6_in_src 0 pwl(0 0 902n 0 903n {vdd} 1000n {vdd} 1001n 0 1102n 0 1103n {vdd}
+ 1200n {vdd} 1201n 0 1302n 0 1303n {vdd} 1400n {vdd} 1401n 0 1502n 0 1503n {vdd}
+ 1600n {vdd} 1601n 0 2502n 0 2503n {vdd} 2600n {vdd} 2601n 0 2702n 0 2703n {vdd}
+ 2800n {vdd} 2801n 0 2902n 0 2903n {vdd} 3000n {vdd} 3001n 0 3102n 0 3103n {vdd}
+ 3200n {vdd} 3201n 0 4102n 0 4103n {vdd} 4200n {vdd} 4201n 0 4302n 0 4303n {vdd}
+ 4400n {vdd} 4401n 0 4502n 0 4503n {vdd} 4600n {vdd} 4601n 0 4702n 0 4703n {vdd}
+ 4800n {vdd} 4801n 0 5702n 0 5703n {vdd} 5800n {vdd} 5801n 0 5902n 0 5903n {vdd}
+ 6000n {vdd} 6001n 0 6102n 0 6103n {vdd} 6200n {vdd} 6201n 0 6302n 0 6303n {vdd}
+ 6400n {vdd} 6401n 0 7302n 0 7303n {vdd} 7400n {vdd} 7401n 0 7502n 0 7503n {vdd}
+ 7600n {vdd} 7601n 0 7702n 0 7703n {vdd} 7800n {vdd} 7801n 0 7902n 0 7903n {vdd}
+ 8000n {vdd} 8001n 0 8902n 0 8903n {vdd} 9000n {vdd} 9001n 0 9102n 0 9103n {vdd}
+ 9200n {vdd} 9201n 0 9302n 0 9303n {vdd} 9400n {vdd} 9401n 0 9502n 0 9503n {vdd}
+ 9600n {vdd} 9601n 0 10502n 0 10503n {vdd} 10600n {vdd} 10601n 0
+ 10702n 0 10703n {vdd} 10800n {vdd} 10801n 0 10902n 0 10903n {vdd}
+ 11000n {vdd} 11001n 0 11102n 0 11103n {vdd} 11200n {vdd} 11201n 0
+ 12102n 0 12103n {vdd} 12200n {vdd} 12201n 0 12302n 0 12303n {vdd}
+ 12400n {vdd} 12401n 0 12502n 0 12503n {vdd} 12600n {vdd} 12601n 0
+ 12702n 0 12703n {vdd})
rp6 p6_in_src p6_in 50
vp5 p5_in_src 0 pwl(0 0 502n 0 503n {vdd} 600n {vdd} 601n 0 702n 0 703n {vdd}
+ 800n {vdd} 801n 0 1302n 0 1303n {vdd} 1400n {vdd} 1401n 0 1502n 0 1503n {vdd}
+ 1600n {vdd} 1601n 0 2102n 0 2103n {vdd} 2200n {vdd} 2201n 0 2302n 0 2303n {vdd}
+ 2400n {vdd} 2401n 0 2902n 0 2903n {vdd} 3000n {vdd} 3001n 0 3102n 0 3103n {vdd}
+ 3200n {vdd} 3201n 0 3702n 0 3703n {vdd} 3800n {vdd} 3801n 0 3902n 0 3903n {vdd}
+ 4000n {vdd} 4001n 0 4502n 0 4503n {vdd} 4600n {vdd} 4601n 0 4702n 0 4703n {vdd}
+ 4800n {vdd} 4801n 0 5302n 0 5303n {vdd} 5400n {vdd} 5401n 0 5502n 0 5503n {vdd}
+ 5600n {vdd} 5601n 0 6102n 0 6103n {vdd} 6200n {vdd} 6201n 0 6302n 0 6303n {vdd}
+ 6400n {vdd} 6401n 0 6902n 0 6903n {vdd} 7000n {vdd} 7001n 0 7102n 0 7103n {vdd}
+ 7200n {vdd} 7201n 0 7702n 0 7703n {vdd} 7800n {vdd} 7801n 0 7902n 0 7903n {vdd}
+ 8000n {vdd} 8001n 0 8502n 0 8503n {vdd} 8600n {vdd} 8601n 0 8702n 0 8703n {vdd}
+ 8800n {vdd} 8801n 0 9302n 0 9303n {vdd} 9400n {vdd} 9401n 0 9502n 0 9503n {vdd}
+ 9600n {vdd} 9601n 0 10102n 0 10103n {vdd} 10200n {vdd} 10201n 0
+ 10302n 0 10303n {vdd} 10400n {vdd} 10401n 0 10902n 0 10903n {vdd}
+ 11000n {vdd} 11001n 0 11102n 0 11103n {vdd} 11200n {vdd} 11201n 0
+ 11702n 0 11703n {vdd} 11800n {vdd} 11801n 0 11902n 0 11903n {vdd}
+ 12000n {vdd} 12001n 0 12502n 0 12503n {vdd} 12600n {vdd} 12601n 0
+ 12702n 0 12703n {vdd})
rp5 p5_in_src p5_in 50
vplsb plsb_in_src 0 pwl(0 0 302n 0 303n {vdd} 400n {vdd} 401n 0 702n 0 703n {vdd}
+ 800n {vdd} 801n 0 1102n 0 1103n {vdd} 1200n {vdd} 1201n 0 1502n 0 1503n {vdd}
+ 1600n {vdd} 1601n 0 1902n 0 1903n {vdd} 2000n {vdd} 2001n 0 2302n 0 2303n {vdd}
+ 2400n {vdd} 2401n 0 2702n 0 2703n {vdd} 2800n {vdd} 2801n 0 3102n 0 3103n {vdd}
+ 3200n {vdd} 3201n 0 3502n 0 3503n {vdd} 3600n {vdd} 3601n 0 3902n 0 3903n {vdd}
+ 4000n {vdd} 4001n 0 4302n 0 4303n {vdd} 4400n {vdd} 4401n 0 4702n 0 4703n {vdd}
+ 4800n {vdd} 4801n 0 5102n 0 5103n {vdd} 5200n {vdd} 5201n 0 5502n 0 5503n {vdd}
+ 5600n {vdd} 5601n 0 5902n 0 5903n {vdd} 6000n {vdd} 6001n 0 6302n 0 6303n {vdd}
+ 6400n {vdd} 6401n 0 6702n 0 6703n {vdd} 6800n {vdd} 6801n 0 7102n 0 7103n {vdd}
+ 7200n {vdd} 7201n 0 7502n 0 7503n {vdd} 7600n {vdd} 7601n 0 7902n 0 7903n {vdd}
+ 8000n {vdd} 8001n 0 8302n 0 8303n {vdd} 8400n {vdd} 8401n 0 8702n 0 8703n {vdd}
+ 8800n {vdd} 8801n 0 9102n 0 9103n {vdd} 9200n {vdd} 9201n 0 9502n 0 9503n {vdd}
+ 9600n {vdd} 9601n 0 9902n 0 9903n {vdd} 10000n {vdd} 10001n 0 10302n 0 10303n {vdd}
+ 10400n {vdd} 10401n 0 10702n 0 10703n {vdd} 10800n {vdd} 10801n 0
+ 11102n 0 11103n {vdd} 11200n {vdd} 11201n 0 11502n 0 11503n {vdd}
+ 11600n {vdd} 11601n 0 11902n 0 11903n {vdd} 12000n {vdd} 12001n 0
+ 12302n 0 12303n {vdd} 12400n {vdd} 12401n 0 12702n 0 12703n {vdd})
rplsb plsb_in_src plsb_in 50
vn9 n9_in_src 0 pwl(0 0 102n 0 103n {vdd} 200n {vdd} 201n 0 302n 0 303n {vdd}
+ 400n {vdd} 401n 0 502n 0 503n {vdd} 600n {vdd} 601n 0 702n 0 703n {vdd}
+ 800n {vdd} 801n 0 902n 0 903n {vdd} 1000n {vdd} 1001n 0 1102n 0 1103n {vdd}
+ 1200n {vdd} 1201n 0 1302n 0 1303n {vdd} 1400n {vdd} 1401n 0 1502n 0 1503n {vdd}
+ 1600n {vdd} 1601n 0 1702n 0 1703n {vdd} 1800n {vdd} 1801n 0 1902n 0 1903n {vdd}
+ 2000n {vdd} 2001n 0 2102n 0 2103n {vdd} 2200n {vdd} 2201n 0 2302n 0 2303n {vdd}
+ 2400n {vdd} 2401n 0 2502n 0 2503n {vdd} 2600n {vdd} 2601n 0 2702n 0 2703n {vdd}
+ 2800n {vdd} 2801n 0 2902n 0 2903n {vdd} 3000n {vdd} 3001n 0 3102n 0 3103n {vdd}
+ 3200n {vdd} 3201n 0 3302n 0 3303n {vdd} 3400n {vdd} 3401n 0 3502n 0 3503n {vdd}
+ 3600n {vdd} 3601n 0 3702n 0 3703n {vdd} 3800n {vdd} 3801n 0 3902n 0 3903n {vdd}
+ 4000n {vdd} 4001n 0 4102n 0 4103n {vdd} 4200n {vdd} 4201n 0 4302n 0 4303n {vdd}
+ 4400n {vdd} 4401n 0 4502n 0 4503n {vdd} 4600n {vdd} 4601n 0 4702n 0 4703n {vdd}
+ 4800n {vdd} 4801n 0 4902n 0 4903n {vdd} 5000n {vdd} 5001n 0 5102n 0 5103n {vdd}
+ 5200n {vdd} 5201n 0 5302n 0 5303n {vdd} 5400n {vdd} 5401n 0 5502n 0 5503n {vdd}
+ 5600n {vdd} 5601n 0 5702n 0 5703n {vdd} 5800n {vdd} 5801n 0 5902n 0 5903n {vdd}
+ 6000n {vdd} 6001n 0 6102n 0 6103n {vdd} 6200n {vdd} 6201n 0 6302n 0 6303n {vdd}
+ 6400n {vdd} 6401n 0)
rn9 n9_in_src n9_in 50
vn8 n8_in_src 0 pwl(0 {vdd} 3302n {vdd} 3303n 0 3400n 0 3401n {vdd}
+ 3502n {vdd} 3503n 0 3600n 0 3601n {vdd} 3702n {vdd} 3703n 0 3800n 0 3801n {vdd}
+ 3902n {vdd} 3903n 0 4000n 0 4001n {vdd} 4102n {vdd} 4103n 0 4200n 0 4201n {vdd}
+ 4302n {vdd} 4303n 0 4400n 0 4401n {vdd} 4502n {vdd} 4503n 0 4600n 0 4601n {vdd}
+ 4702n {vdd} 4703n 0 4800n 0 4801n {vdd} 4902n {vdd} 4903n 0 5000n 0 5001n {vdd}
+ 5102n {vdd} 5103n 0 5200n 0 5201n {vdd} 5302n {vdd} 5303n 0 5400n 0 5401n {vdd}
+ 5502n {vdd} 5503n 0 5600n 0 5601n {vdd} 5702n {vdd} 5703n 0 5800n 0 5801n {vdd}
+ 5902n {vdd} 5903n 0 6000n 0 6001n {vdd} 6102n {vdd} 6103n 0 6200n 0 6201n {vdd}
+ 6302n {vdd} 6303n 0 6400n 0 6401n {vdd} 9702n {vdd} 9703n 0 9800n 0 9801n {vdd}
+ 9902n {vdd} 9903n 0 10000n 0 10001n {vdd} 10102n {vdd} 10103n 0
+ 10200n 0 10201n {vdd} 10302n {vdd} 10303n 0 10400n 0 10401n {vdd}
+ 10502n {vdd} 10503n 0 10600n 0 10601n {vdd} 10702n {vdd} 10703n 0
+ 10800n 0 10801n {vdd} 10902n {vdd} 10903n 0 11000n 0 11001n {vdd}
+ 11102n {vdd} 11103n 0 11200n 0 11201n {vdd} 11302n {vdd} 11303n 0
+ 11400n 0 11401n {vdd} 11502n {vdd} 11503n 0 11600n 0 11601n {vdd}
+ 11702n {vdd} 11703n 0 11800n 0 11801n {vdd} 11902n {vdd} 11903n 0
+ 12000n 0 12001n {vdd} 12102n {vdd} 12103n 0 12200n 0 12201n {vdd}
+ 12302n {vdd} 12303n 0 12400n 0 12401n {vdd} 12502n {vdd} 12503n 0
+ 12600n 0 12601n {vdd} 12702n {vdd} 12703n 0)
rn8 n8_in_src n8_in 50
vn7 n7_in_src 0 pwl(0 {vdd} 1702n {vdd} 1703n 0 1800n 0 1801n {vdd}
+ 1902n {vdd} 1903n 0 2000n 0 2001n {vdd} 2102n {vdd} 2103n 0 2200n 0 2201n {vdd}
+ 2302n {vdd} 2303n 0 2400n 0 2401n {vdd} 2502n {vdd} 2503n 0 2600n 0 2601n {vdd}
+ 2702n {vdd} 2703n 0 2800n 0 2801n {vdd} 2902n {vdd} 2903n 0 3000n 0 3001n {vdd}
+ 3102n {vdd} 3103n 0 3200n 0 3201n {vdd} 4902n {vdd} 4903n 0 5000n 0 5001n {vdd}
+ 5102n {vdd} 5103n 0 5200n 0 5201n {vdd} 5302n {vdd} 5303n 0 5400n 0 5401n {vdd}
+ 5502n {vdd} 5503n 0 5600n 0 5601n {vdd} 5702n {vdd} 5703n 0 5800n 0 5801n {vdd}
+ 5902n {vdd} 5903n 0 6000n 0 6001n {vdd} 6102n {vdd} 6103n 0 6200n 0 6201n {vdd}
+ 6302n {vdd} 6303n 0 6400n 0 6401n {vdd} 8102n {vdd} 8103n 0 8200n 0 8201n {vdd}
+ 8302n {vdd} 8303n 0 8400n 0 8401n {vdd} 8502n {vdd} 8503n 0 8600n 0 8601n {vdd}
+ 8702n {vdd} 8703n 0 8800n 0 8801n {vdd} 8902n {vdd} 8903n 0 9000n 0 9001n {vdd}
+ 9102n {vdd} 9103n 0 9200n 0 9201n {vdd} 9302n {vdd} 9303n 0 9400n 0 9401n {vdd}
+ 9502n {vdd} 9503n 0 9600n 0 9601n {vdd} 11302n {vdd} 11303n 0 11400n 0 11401n {vdd}
+ 11502n {vdd} 11503n 0 11600n 0 11601n {vdd} 11702n {vdd} 11703n 0
+ 11800n 0 11801n {vdd} 11902n {vdd} 11903n 0 12000n 0 12001n {vdd}
+ 12102n {vdd} 12103n 0 12200n 0 12201n {vdd} 12302n {vdd} 12303n 0
+ 12400n 0 12401n {vdd} 12502n {vdd} 12503n 0 12600n 0 12601n {vdd}
+ 12702n {vdd} 12703n 0)
rn7 n7_in_src n7_in 50
vn6 n6_in_src 0 pwl(0 {vdd} 902n {vdd} 903n 0 1000n 0 1001n {vdd} 1102n {vdd} 1103n 0
+ 1200n 0 1201n {vdd} 1302n {vdd} 1303n 0 1400n 0 1401n {vdd} 1502n {vdd} 1503n 0
+ 1600n 0 1601n {vdd} 2502n {vdd} 2503n 0 2600n 0 2601n {vdd} 2702n {vdd} 2703n 0
+ 2800n 0 2801n {vdd} 2902n {vdd} 2903n 0 3000n 0 3001n {vdd} 3102n {vdd} 3103n 0
+ 3200n 0 3201n {vdd} 4102n {vdd} 4103n 0 4200n 0 4201n {vdd} 4302n {vdd} 4303n 0
+ 4400n 0 4401n {vdd} 4502n {vdd} 4503n 0 4600n 0 4601n {vdd} 4702n {vdd} 4703n 0
+ 4800n 0 4801n {vdd} 5702n {vdd} 5703n 0 5800n 0 5801n {vdd} 5902n {vdd} 5903n 0
+ 6000n 0 6001n {vdd} 6102n {vdd} 6103n 0 6200n 0 6201n {vdd} 6302n {vdd} 6303n 0
+ 6400n 0 6401n {vdd} 7302n {vdd} 7303n 0 7400n 0 7401n {vdd} 7502n {vdd} 7503n 0
+ 7600n 0 7601n {vdd} 7702n {vdd} 7703n 0 7800n 0 7801n {vdd} 7902n {vdd} 7903n 0
+ 8000n 0 8001n {vdd} 8902n {vdd} 8903n 0 9000n 0 9001n {vdd} 9102n {vdd} 9103n 0
+ 9200n 0 9201n {vdd} 9302n {vdd} 9303n 0 9400n 0 9401n {vdd} 9502n {vdd} 9503n 0
+ 9600n 0 9601n {vdd} 10502n {vdd} 10503n 0 10600n 0 10601n {vdd}
+ 10702n {vdd} 10703n 0 10800n 0 10801n {vdd} 10902n {vdd} 10903n 0
+ 11000n 0 11001n {vdd} 11102n {vdd} 11103n 0 11200n 0 11201n {vdd}
+ 12102n {vdd} 12103n 0 12200n 0 12201n {vdd} 12302n {vdd} 12303n 0
+ 12400n 0 12401n {vdd} 12502n {vdd} 12503n 0 12600n 0 12601n {vdd}
+ 12702n {vdd} 12703n 0)
rn6 n6_in_src n6_in 50
vn5 n5_in_src 0 pwl(0 {vdd} 502n {vdd} 503n 0 600n 0 601n {vdd} 702n {vdd} 703n 0
+ 800n 0 801n {vdd} 1302n {vdd} 1303n 0 1400n 0 1401n {vdd} 1502n {vdd} 1503n 0
+ 1600n 0 1601n {vdd} 2102n {vdd} 2103n 0 2200n 0 2201n {vdd} 2302n {vdd} 2303n 0
+ 2400n 0 2401n {vdd} 2902n {vdd} 2903n 0 3000n 0 3001n {vdd} 3102n {vdd} 3103n 0
+ 3200n 0 3201n {vdd} 3702n {vdd} 3703n 0 3800n 0 3801n {vdd} 3902n {vdd} 3903n 0
+ 4000n 0 4001n {vdd} 4502n {vdd} 4503n 0 4600n 0 4601n {vdd} 4702n {vdd} 4703n 0
+ 4800n 0 4801n {vdd} 5302n {vdd} 5303n 0 5400n 0 5401n {vdd} 5502n {vdd} 5503n 0
+ 5600n 0 5601n {vdd} 6102n {vdd} 6103n 0 6200n 0 6201n {vdd} 6302n {vdd} 6303n 0
+ 6400n 0 6401n {vdd} 6902n {vdd} 6903n 0 7000n 0 7001n {vdd} 7102n {vdd} 7103n 0
+ 7200n 0 7201n {vdd} 7702n {vdd} 7703n 0 7800n 0 7801n {vdd} 7902n {vdd} 7903n 0
+ 8000n 0 8001n {vdd} 8502n {vdd} 8503n 0 8600n 0 8601n {vdd} 8702n {vdd} 8703n 0
+ 8800n 0 8801n {vdd} 9302n {vdd} 9303n 0 9400n 0 9401n {vdd} 9502n {vdd} 9503n 0
+ 9600n 0 9601n {vdd} 10102n {vdd} 10103n 0 10200n 0 10201n {vdd}
+ 10302n {vdd} 10303n 0 10400n 0 10401n {vdd} 10902n {vdd} 10903n 0
+ 11000n 0 11001n {vdd} 11102n {vdd} 11103n 0 11200n 0 11201n {vdd}
+ 11702n {vdd} 11703n 0 11800n 0 11801n {vdd} 11902n {vdd} 11903n 0
+ 12000n 0 12001n {vdd} 12502n {vdd} 12503n 0 12600n 0 12601n {vdd}
+ 12702n {vdd} 12703n 0)
rn5 n5_in_src n5_in 50
vnlsb nlsb_in_src 0 pwl(0 0 102n 0 103n {vdd} 200n {vdd} 201n 0 502n 0 503n {vdd}
+ 600n {vdd} 601n 0 902n 0 903n {vdd} 1000n {vdd} 1001n 0 1302n 0 1303n {vdd}
+ 1400n {vdd} 1401n 0 1702n 0 1703n {vdd} 1800n {vdd} 1801n 0 2102n 0 2103n {vdd}
+ 2200n {vdd} 2201n 0 2502n 0 2503n {vdd} 2600n {vdd} 2601n 0 2902n 0 2903n {vdd}
+ 3000n {vdd} 3001n 0 3302n 0 3303n {vdd} 3400n {vdd} 3401n 0 3702n 0 3703n {vdd}
+ 3800n {vdd} 3801n 0 4102n 0 4103n {vdd} 4200n {vdd} 4201n 0 4502n 0 4503n {vdd}
+ 4600n {vdd} 4601n 0 4902n 0 4903n {vdd} 5000n {vdd} 5001n 0 5302n 0 5303n {vdd}
+ 5400n {vdd} 5401n 0 5702n 0 5703n {vdd} 5800n {vdd} 5801n 0 6102n 0 6103n {vdd}
+ 6200n {vdd} 6201n 0 6502n 0 6503n {vdd} 6600n {vdd} 6601n 0 6902n 0 6903n {vdd}
+ 7000n {vdd} 7001n 0 7302n 0 7303n {vdd} 7400n {vdd} 7401n 0 7702n 0 7703n {vdd}
+ 7800n {vdd} 7801n 0 8102n 0 8103n {vdd} 8200n {vdd} 8201n 0 8502n 0 8503n {vdd}
+ 8600n {vdd} 8601n 0 8902n 0 8903n {vdd} 9000n {vdd} 9001n 0 9302n 0 9303n {vdd}
+ 9400n {vdd} 9401n 0 9702n 0 9703n {vdd} 9800n {vdd} 9801n 0 10102n 0 10103n {vdd}
+ 10200n {vdd} 10201n 0 10502n 0 10503n {vdd} 10600n {vdd} 10601n 0
+ 10902n 0 10903n {vdd} 11000n {vdd} 11001n 0 11302n 0 11303n {vdd}
+ 11400n {vdd} 11401n 0 11702n 0 11703n {vdd} 11800n {vdd} 11801n 0
+ 12102n 0 12103n {vdd} 12200n {vdd} 12201n 0 12502n 0 12503n {vdd}
+ 12600n {vdd} 12601n 0)
rnlsb nlsb_in_src nlsb_in 50

* CONTROL BUFFERS
xbrst rst_in 0 0 vddd vddd rst sky130_fd_sc_hd__buf_4
xbsamp samp_in 0 0 vddd vddd samp sky130_fd_sc_hd__buf_4
xbdrv drv_in 0 0 vddd vddd drv sky130_fd_sc_hd__buf_4
xbp9 p9_in 0 0 vddd vddd dp9 sky130_fd_sc_hd__buf_2
xbp8 p8_in 0 0 vddd vddd dp8 sky130_fd_sc_hd__buf_2
xbp7 p7_in 0 0 vddd vddd dp7 sky130_fd_sc_hd__buf_2
xbp6 p6_in 0 0 vddd vddd dp6 sky130_fd_sc_hd__buf_2
xbp5 p5_in 0 0 vddd vddd dp5 sky130_fd_sc_hd__buf_2
xbp4 plsb_in 0 0 vddd vddd dp4 sky130_fd_sc_hd__buf_2
xbp3 plsb_in 0 0 vddd vddd dp3 sky130_fd_sc_hd__buf_2
xbp2 plsb_in 0 0 vddd vddd dp2 sky130_fd_sc_hd__buf_2
xbp1 plsb_in 0 0 vddd vddd dp1 sky130_fd_sc_hd__buf_2
xbp0 plsb_in 0 0 vddd vddd dp0 sky130_fd_sc_hd__buf_2
xbn9 n9_in 0 0 vddd vddd dn9 sky130_fd_sc_hd__buf_2
xbn8 n8_in 0 0 vddd vddd dn8 sky130_fd_sc_hd__buf_2
xbn7 n7_in 0 0 vddd vddd dn7 sky130_fd_sc_hd__buf_2
xbn6 n6_in 0 0 vddd vddd dn6 sky130_fd_sc_hd__buf_2
xbn5 n5_in 0 0 vddd vddd dn5 sky130_fd_sc_hd__buf_2
xbn4 nlsb_in 0 0 vddd vddd dn4 sky130_fd_sc_hd__buf_2
xbn3 nlsb_in 0 0 vddd vddd dn3 sky130_fd_sc_hd__buf_2
xbn2 nlsb_in 0 0 vddd vddd dn2 sky130_fd_sc_hd__buf_2
xbn1 nlsb_in 0 0 vddd vddd dn1 sky130_fd_sc_hd__buf_2
xbn0 nlsb_in 0 0 vddd vddd dn0 sky130_fd_sc_hd__buf_2

* DAC
xdacp vinp topp midp dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 samp drv rst vref vcm vdda 0 dac_side
xdacn vinn topn midn dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 samp drv rst vref vcm vdda 0 dac_side
* Estimated input of the comparator preamplifier on each top plate
cinp topp 0 20f
cinn topn 0 20f

.control
save topp topn
tran 1n 12800n 0 20n
echo code topp_uv topn_uv > dac_codes.txt
compose codes values 0 31 32 63 64 95 96 127 128 159 160 191 192 223 224 255 256 287 288 319 320 351 352 383 384 415 416 447 448 479 480 511 512 543 544 575 576 607 608 639 640 671 672 703 704 735 736 767 768 799 800 831 832 863 864 895 896 927 928 959 960 991 992 1023
let k = 0
while k < 64
  let at = 196n + k*200n
  let vp = 1e9
  let vn = 1e9
  meas tran vp find v(topp) at=$&at > dac_meas.txt
  meas tran vn find v(topn) at=$&at > dac_meas.txt
  let vp = vp*1e6
  let vn = vn*1e6
  let code = codes[k]
  echo "$&code $&vp $&vn" >> dac_codes.txt
  let k = k + 1
end
.endc

.end
