{#- ------------------------------------------------------------------
    integrator_linear.spice.j2: extracted switches around a linear amplifier
    ------------------------------------------------------------------ -#}
* integrator: the extracted cap_array and switches around a linear amplifier, for the switches' net charge
* The amplifier has the OTA's transconductance, {{ "%g"|format(gm) }} S, into {{ "%g"|format(r_out) }} Ohm (gain {{ "%g"|format(gm * r_out) }}).
* It is a characterisation bench of the tool, not a cell.
.subckt integrator VDD VSS VIN VCM MEM IBIAS P1 P1B P1E P1EB P2 P2B R RB
Gamp VSS MEM VCM X {{ gm }}
Ramp MEM VCM {{ r_out }}
Rbias IBIAS VSS 1e6
XCAP A B X MEM VSS cap_array
XSW  VDD VSS VIN VCM A B X MEM P1 P1B P1E P1EB P2 P2B R RB switches
.ends integrator
