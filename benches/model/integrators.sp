Integrator OTAs: DC gain and output swing in a resistive loop of gain -10

* supply, references and enable
vdd vdda 0 {vdd}
vena ena 0 {vdd}
venab enab 0 0
vrp vrefp_src 0 1.2
rrp vrefp_src vrefp 100
vrn vrefn_src 0 0.6
rrn vrefn_src vrefn 100
vhigh hi 0 {vdd}
vlow lo 0 0

* differential drive around vcm
vdrive drive 0 dc 0 ac 1
edrivep srcp vcm drive 0 0.5
edriven srcn vcm drive 0 -0.5

* bias, with the CCIA's branch loaded
xbias vdda 0 hi lo vrefp vrefn vcm ibc ib1 ib2 bias
rccia ibc vdda 10G

* first-integrator OTA in its p2 state
* The resistors set the DC loop and the output common mode, which the switched-capacitor CMFB
* cannot hold without its clocks. They are large, because the folded cascode's own output
* resistance lies in the gigaohms.
xota1 vdda 0 g1p g1n out1p out1n vcm ib1 lo hi hi lo lo hi integ1_ota
rin1p srcp g1p 10G
rin1n srcn g1n 10G
rfb1p out1p g1p 100G
rfb1n out1n g1n 100G
rsense1p out1p xota1.cms 1T
rsense1n out1n xota1.cms 1T

* second integrator in its p2 state, with the loop on its OTA's own nodes
xint2 vdda 0 vcm vcm sump sumn vcm ib2 lo hi hi lo lo hi integ2
rin2p srcp xint2.g2p 10G
rin2n srcn xint2.g2n 10G
rfb2p xint2.v2p xint2.g2p 100G
rfb2n xint2.v2n xint2.g2n 100G
rsense2p xint2.v2p xint2.cms 1T
rsense2n xint2.v2n xint2.cms 1T

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* open-loop gain at 10 Hz, around the balanced point
ac lin 1 10 10
let gain1 = abs((v(out1p) - v(out1n)) / (v(g1p) - v(g1n)))
let gain2 = abs((v(xint2.v2p) - v(xint2.v2n)) / (v(xint2.g2p) - v(xint2.g2n)))
echo "open_loop_gain = $&gain1 $&gain2"

* output against drive, far past the swing
dc vdrive -0.25 0.25 10m
let output1 = v(out1p) - v(out1n)
let output2 = v(xint2.v2p) - v(xint2.v2n)
wrdata integrators.dat output1 output2
.endc
.end
