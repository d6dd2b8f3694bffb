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
rccia ibc vdda 100k

* first-integrator OTA in its p2 state
* The resistors close the DC loop. They load the outputs by 1 GOhm against the OTA's output
* resistance of tens of megaohms, and keep the junction leakage at 125 C to millivolts.
* The switched-capacitor CMFB cannot sense the outputs without its clocks, so a behavioural
* source puts their mean on its sense node.
xota1 vdda 0 g1p g1n out1p out1n vcm ib1 lo hi hi lo lo hi integ1_ota
rin1p srcp g1p 100meg
rin1n srcn g1n 100meg
rfb1p out1p g1p 1G
rfb1n out1n g1n 1G
bsense1 xota1.cms 0 v=(v(out1p) + v(out1n)) / 2

* second integrator in its p2 state, with the loop on its OTA's own nodes
xint2 vdda 0 vcm vcm sump sumn vcm ib2 lo hi hi lo lo hi integ2
rin2p srcp xint2.g2p 100meg
rin2n srcn xint2.g2n 100meg
rfb2p xint2.v2p xint2.g2p 1G
rfb2n xint2.v2n xint2.g2n 1G
bsense2 xint2.cms 0 v=(v(xint2.v2p) + v(xint2.v2n)) / 2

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
