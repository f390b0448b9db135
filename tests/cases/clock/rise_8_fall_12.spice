* ------------------------------------------------------------------
* rise_8_fall_12.spice: gap of 8 ns as p1 rises, 12 ns as p2 rises
* ------------------------------------------------------------------
.param m_gap_rise=8n m_gap_fall=12n m_early=0 m_lead=5n m_skew=0 m_p2v={vdd}
.param m_late_k=3 m_late=3n m_late_v=0 m_hold_k=3 m_hold=3n m_hold_v=0
