* ------------------------------------------------------------------
* phases.spice: macromodel lif_neuron whose phases are PWL sources
* ------------------------------------------------------------------
* Each case file sets the m_ parameters and is read before this file. Ramps are linear over m_edge from 0 to
* VDD, so every level is crossed at a known time: p2 falls through m_vg 260 ns into each 1 us period, p1 falls
* through it at 760 ns. A bump source in series delays p2's fall or p1e's fall in one period only.
.param m_vg=2.1 m_edge=1n m_period=1u m_p2f=260n m_p1f=760n
.param m_p2s={m_p2f-m_edge*(vdd-m_vg)/vdd} m_p1rs={m_p2f+m_gap_rise-m_edge*m_vg/vdd}
.param m_p1ers={m_p1rs+m_early} m_p1s={m_p1f-m_edge*(vdd-m_vg)/vdd} m_p1es={m_p1s-m_lead}
.param m_p2rs={m_p1f+m_gap_fall-m_edge*m_vg/vdd}

.subckt lif_neuron vdd vss vddd clk rst vin vcm vth ibias spike
Rbias  ibias vss 1k
Rspike spike vss 1k

* phases
Vp2x p2x vss pwl(0 {m_p2v} {m_p2s} {m_p2v} {m_p2s+m_edge} 0 {m_p2rs} 0 {m_p2rs+m_edge} {m_p2v} {m_period} {m_p2v}) r=0
Vp2  p2  p2x pwl(0 0 {m_late_k*m_period+m_p2s} 0 {m_late_k*m_period+m_p2s+m_edge} {m_late_v}
+ {m_late_k*m_period+m_p2s+m_late} {m_late_v} {m_late_k*m_period+m_p2s+m_late+m_edge} 0)
Vp1  p1  vss pwl(0 0 {m_p1rs} 0 {m_p1rs+m_edge} {vdd} {m_p1s} {vdd} {m_p1s+m_edge} 0 {m_period} 0) r=0
Vp1ex p1ex vss pwl(0 0 {m_p1ers} 0 {m_p1ers+m_edge} {vdd} {m_p1es} {vdd} {m_p1es+m_edge} 0 {m_period} 0) r=0
Vp1e p1e p1ex pwl(0 0 {m_hold_k*m_period+m_p1es} 0 {m_hold_k*m_period+m_p1es+m_edge} {m_hold_v}
+ {m_hold_k*m_period+m_p1es+m_hold} {m_hold_v} {m_hold_k*m_period+m_p1es+m_hold+m_edge} 0)

* complements, m_skew late
Vp1b p1b vss pwl(0 {vdd} {m_p1rs+m_skew} {vdd} {m_p1rs+m_skew+m_edge} 0 {m_p1s+m_skew} 0
+ {m_p1s+m_skew+m_edge} {vdd} {m_period} {vdd}) r=0
Vp2b p2b vss pwl(0 0 {m_p2s+m_skew} 0 {m_p2s+m_skew+m_edge} {vdd} {m_p2rs+m_skew} {vdd}
+ {m_p2rs+m_skew+m_edge} 0 {m_period} 0) r=0
.ends lif_neuron
