* ------------------------------------------------------------------
* neuron_model.spice: lif_neuron of a known spike after RST falls
* ------------------------------------------------------------------
* Known answer: the decision latch is dec and decb on capacitors, which hold the bench's .ic. With clear = 0,
* SPIKE is height times VDDD while dec is high and RST is low, so a high start spikes at RST's fall and a low
* one does not. With clear = 1, RST pulls dec to VSS and decb to VDD, and no start spikes. A pulse of height
* times VDDD from `on` to `off` (s) is added to SPIKE in every run.
.subckt comparator_model vdd vss vddd rst spk params: height=1 clear=0 on=-1 off=-1
* decision latch
Cdec  dec  vss 1p
Cdecb decb vss 1p
Gdec  dec  vss cur = {clear} * (v(rst, vss) > v(vddd, vss) / 2 ? 1 : 0) * v(dec, vss) * 1e-3
Gdecb vdd  decb cur = {clear} * (v(rst, vss) > v(vddd, vss) / 2 ? 1 : 0) * v(vdd, decb) * 1e-3
* spike
Bspk spk vss v = {height} * v(vddd, vss) * ((v(dec, vss) > v(vdd, vss) / 2 && v(rst, vss) < v(vddd, vss) / 2 ? 1 : 0) + (time > {on} && time < {off} ? 1 : 0))
.ends comparator_model

.subckt lif_neuron vdd vss vddd clk rst vin vcm vth ibias spike params: height=1 clear=0 on=-1 off=-1
* membrane and X, held at VCM
Rmem mem vcm 1k
Cmem mem vss 1p
Rx   x   vcm 1k
Cx   x   vss 1p

xcmp vdd vss vddd rst spike comparator_model height={height} clear={clear} on={on} off={off}

* loads of the other ports
Rclk  clk   vss 1meg
Rbias ibias vss 1meg
.ends lif_neuron
