* matched nets of equal wiring, hand-written
.subckt comppair inp inn clka clkb vdd vss
C0 inp vss 6.5f
C1 inn vss 6.5f
C2 inp inn 0.4f
C3 drain_p_a vss 9.1f
C4 drain_n_a vss 9.1f
C5 drain_p_a drain_n_a 0.25f
C6 latch_p_a vss 5.2f
C7 latch_n_a vss 5.2f
C8 latch_p_a latch_n_a 1.1f
C9 clka drain_p_a 0.12f
C10 clka drain_n_a 0.12f
C11 clka latch_p_a 0.3f
C12 clka latch_n_a 0.3f
C13 clka vss 6.0f
C14 drain_p_b vss 9.1f
C15 drain_n_b vss 9.1f
C16 drain_p_b drain_n_b 0.25f
C17 latch_p_b vss 5.2f
C18 latch_n_b vss 5.2f
C19 latch_p_b latch_n_b 1.1f
C20 clkb drain_p_b 0.12f
C21 clkb drain_n_b 0.12f
C22 clkb latch_p_b 0.3f
C23 clkb latch_n_b 0.3f
C24 clkb vss 6.0f
.ends
