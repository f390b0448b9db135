* ------------------------------------------------------------------
* skew_1.spice: complements 1 ns after their phases
* ------------------------------------------------------------------
.param m_gap_rise=8n m_gap_fall=8n m_early=0 m_lead=5n m_skew=1n m_p2v={vdd}
.param m_late_k=3 m_late=3n m_late_v=0 m_hold_k=3 m_hold=3n m_hold_v=0
