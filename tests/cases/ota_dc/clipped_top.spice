* ------------------------------------------------------------------
* clipped_top.spice: ota_fc macromodel, 80 dB with its output clamped
* ------------------------------------------------------------------
* gm = 100 uS and Rout = 100 Mohm for small inputs. The output current is limited to 1 uA (tanh), and a
* clamp of 1 pA e^((V - 2.25 V)/2 mV) takes all of it near 2.278 V, so OUT reaches 2.2 V and not 2.3 V.
.subckt ota_fc vdd vss inp inn out ibias
Bgm vss out i = 1e-6*tanh(100*v(inp,inn))
Rout out vss 100e6
Bclamp out vss i = 1e-12*exp((v(out,vss)-2.25)/0.002)
Rbias ibias vss 100e3
.ends ota_fc
