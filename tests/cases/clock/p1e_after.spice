* ------------------------------------------------------------------
* p1e_after.spice: p1e rises 2 ns after p1, which rises 8 ns after p2 falls
* ------------------------------------------------------------------
.param m_gap_rise=8n m_gap_fall=8n m_early=2n m_lead=5n m_skew=0 m_p2v={vdd}
.param m_late_k=3 m_late=3n m_late_v=0 m_hold_k=3 m_hold=3n m_hold_v=0
