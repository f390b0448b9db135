* ota_fc macromodel for the ota_dc method test: the 80 dB model (gm = 100 uS, Rout = 100 Mohm) with an input
* offset of 0.095 V in series with INP. The bench's servo (K = 100) then leaves OUT 0.95 mV plus 1.2 to 2.3 uV
* from each level, against its hold limit of 1 mV.
.subckt ota_fc vdd vss inp inn out ibias
Vos inp inp_os dc 0.095
Gm vss out inp_os inn 100e-6
Rout out vss 100e6
Rbias ibias vss 100e3
.ends ota_fc
