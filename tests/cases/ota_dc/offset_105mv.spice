* ------------------------------------------------------------------
* offset_105mv.spice: ota_fc macromodel, 80 dB with 105 mV offset
* ------------------------------------------------------------------
* gm = 100 uS and Rout = 100 Mohm, with 0.105 V in series with INP. The bench's servo (K = 100) leaves OUT
* 1.05 mV plus 1.2 to 2.3 uV from each level, past the hold limit of 1 mV.
.subckt ota_fc vdd vss inp inn out ibias
Vos inp inp_os dc 0.105
Gm vss out inp_os inn 100e-6
Rout out vss 100e6
Rbias ibias vss 100e3
.ends ota_fc
