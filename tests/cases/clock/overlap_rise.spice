* ------------------------------------------------------------------
* overlap_rise.spice: p1 rises 1 ns before p2 falls
* ------------------------------------------------------------------
.param m_gap_rise=-1n m_gap_fall=8n m_early=0 m_lead=5n m_skew=0 m_p2v={vdd}
.param m_late_k=3 m_late=3n m_late_v=0 m_hold_k=3 m_hold=3n m_hold_v=0
