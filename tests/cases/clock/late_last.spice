* ------------------------------------------------------------------
* late_last.spice: p2 falls 3 ns late in the last period read
* ------------------------------------------------------------------
.param m_gap_rise=8n m_gap_fall=8n m_early=0 m_lead=5n m_skew=0 m_p2v={vdd}
.param m_late_k=5 m_late=3n m_late_v={vdd} m_hold_k=3 m_hold=3n m_hold_v=0
