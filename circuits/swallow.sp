.subckt swallow vdd vss clk4 p2 p1 p0 s1 s0 rst mc tc div_out
.param fin_area=7.29e-16 fin_perimeter=5.4e-8

* counter clock buffer
Nckb_p ck_b clk4 vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ light load on the prescaler output
Nckb_n ck_b clk4 vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ light load on the prescaler output
Nck_p ck ck_b vdd vdd pmos_lvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ six flip-flops and the select gate
Nck_n ck ck_b vss vss nmos_lvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ six flip-flops and the select gate

* the P counter runs P, P-1 .. 1 and the S counter S, S-1 .. 0, one step per prescaler period

* terminal count, the P counter at 1
Ndzb_p d0_b d0 vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ complement for the decoder
Ndzb_n d0_b d0 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ complement for the decoder
Ndob_p d1_b d1 vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ complement for the decrement
Ndob_n d1_b d1 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ complement for the decrement
Nterm_p1 term_m1 d2 vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ stack of three
Nterm_p2 term_m2 d1 term_m1 vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ stack of three
Nterm_p3 term d0_b term_m2 vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ stack of three
Nterm_n1 term d2 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ parallel pull-down
Nterm_n2 term d1 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ parallel pull-down
Nterm_n3 term d0_b vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ parallel pull-down
Ntermb_p term_b term vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ selects the load or the decrement
Ntermb_n term_b term vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ selects the load or the decrement

* P counter bit 0, next = term ? p0 : not d0
Nd0in_p1 d0in_m term vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ and-or-invert pull-up
Nd0in_p2 d0in_m p0 vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ and-or-invert pull-up
Nd0in_p3 d0_in term_b d0in_m vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ and-or-invert pull-up
Nd0in_p4 d0_in d0_b d0in_m vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ and-or-invert pull-up
Nd0in_n1 d0_in term d0in_s1 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of two
Nd0in_n2 d0in_s1 p0 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of two
Nd0in_n3 d0_in term_b d0in_s2 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of two
Nd0in_n4 d0in_s2 d0_b vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of two
Nfd0_p1 fd0_x ck fd0_c vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch clock device, next to the output
Nfd0_p2 fd0_c d0_in vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch, minimum at the counter rate
Nfd0_n1 fd0_x d0_in vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch
Nfd0_p3 fd0_y ck vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic precharge
Nfd0_n2 fd0_y fd0_x fd0_e vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic evaluation
Nfd0_n3 fd0_e ck vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic clock foot
Nfd0_p4 d0 fd0_y vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch
Nfd0_n4 d0 ck fd0_f vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch clock device, next to the output
Nfd0_n5 fd0_f fd0_y vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch

* P counter bit 1, next = term ? p1 : (d1 xnor d0)
Ndec1_p1 dec1_m d1 vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ xnor as and-or-invert of the complements
Ndec1_p2 dec1_m d0_b vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ xnor as and-or-invert of the complements
Ndec1_p3 dec1 d1_b dec1_m vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ xnor as and-or-invert of the complements
Ndec1_p4 dec1 d0 dec1_m vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ xnor as and-or-invert of the complements
Ndec1_n1 dec1 d1 dec1_s1 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of two
Ndec1_n2 dec1_s1 d0_b vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of two
Ndec1_n3 dec1 d1_b dec1_s2 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of two
Ndec1_n4 dec1_s2 d0 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of two
Nd1in_p1 d1in_m term vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ and-or-invert pull-up
Nd1in_p2 d1in_m p1 vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ and-or-invert pull-up
Nd1in_p3 d1_in term_b d1in_m vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ and-or-invert pull-up
Nd1in_p4 d1_in dec1 d1in_m vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ and-or-invert pull-up
Nd1in_n1 d1_in term d1in_s1 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of two
Nd1in_n2 d1in_s1 p1 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of two
Nd1in_n3 d1_in term_b d1in_s2 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of two
Nd1in_n4 d1in_s2 dec1 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of two
Nfd1_p1 fd1_x ck fd1_c vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch clock device, next to the output
Nfd1_p2 fd1_c d1_in vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch, minimum at the counter rate
Nfd1_n1 fd1_x d1_in vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch
Nfd1_p3 fd1_y ck vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic precharge
Nfd1_n2 fd1_y fd1_x fd1_e vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic evaluation
Nfd1_n3 fd1_e ck vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic clock foot
Nfd1_p4 d1 fd1_y vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch
Nfd1_n4 d1 ck fd1_f vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch clock device, next to the output
Nfd1_n5 fd1_f fd1_y vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch

* P counter bit 2, next = term ? p2 : (d2 and (d1 or d0))
Nd2in_p1 d2in_m1 term vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ pull-up of the load branch
Nd2in_p2 d2in_m1 p2 vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ pull-up of the load branch
Nd2in_p3 d2_in term_b d2in_m1 vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ pull-up of the decrement branch
Nd2in_p4 d2_in d2 d2in_m1 vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ pull-up of the decrement branch
Nd2in_p5 d2in_m2 d1 d2in_m1 vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ pull-up of the decrement branch
Nd2in_p6 d2_in d0 d2in_m2 vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ pull-up of the decrement branch
Nd2in_n1 d2_in term d2in_s1 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of two
Nd2in_n2 d2in_s1 p2 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of two
Nd2in_n3 d2_in term_b d2in_s2 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of three, counter rate timing
Nd2in_n4 d2in_s2 d2 d2in_s3 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of three, counter rate timing
Nd2in_n5 d2in_s3 d1 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ parallel pair at the foot
Nd2in_n6 d2in_s3 d0 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ parallel pair at the foot
Nfd2_p1 fd2_x ck fd2_c vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch clock device, next to the output
Nfd2_p2 fd2_c d2_in vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch, minimum at the counter rate
Nfd2_n1 fd2_x d2_in vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch
Nfd2_p3 fd2_y ck vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic precharge
Nfd2_n2 fd2_y fd2_x fd2_e vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic evaluation
Nfd2_n3 fd2_e ck vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic clock foot
Nfd2_p4 d2 fd2_y vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch
Nfd2_n4 d2 ck fd2_f vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch clock device, next to the output
Nfd2_n5 fd2_f fd2_y vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch

* S counter, next = term ? S : (S counter - 1, held at 0)
Nezb_p e0_b e0 vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ complement for the decrement
Nezb_n e0_b e0 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ complement for the decrement
Ne0in_p1 e0in_m1 term vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ pull-up of the load branch
Ne0in_p2 e0in_m1 s0 vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ pull-up of the load branch
Ne0in_p3 e0_in term_b e0in_m1 vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ pull-up of the decrement branch
Ne0in_p4 e0_in e1 e0in_m1 vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ pull-up of the decrement branch
Ne0in_p5 e0_in e0_b e0in_m1 vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ pull-up of the decrement branch
Ne0in_n1 e0_in term e0in_s1 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of two
Ne0in_n2 e0in_s1 s0 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of two
Ne0in_n3 e0_in term_b e0in_s2 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of three, counter rate timing
Ne0in_n4 e0in_s2 e1 e0in_s3 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of three, counter rate timing
Ne0in_n5 e0in_s3 e0_b vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of three, counter rate timing
Nfe0_p1 fe0_x ck fe0_c vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch clock device, next to the output
Nfe0_p2 fe0_c e0_in vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch, minimum at the counter rate
Nfe0_n1 fe0_x e0_in vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch
Nfe0_p3 fe0_y ck vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic precharge
Nfe0_n2 fe0_y fe0_x fe0_e vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic evaluation
Nfe0_n3 fe0_e ck vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic clock foot
Nfe0_p4 e0 fe0_y vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch
Nfe0_n4 e0 ck fe0_f vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch clock device, next to the output
Nfe0_n5 fe0_f fe0_y vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch
Ne1in_p1 e1in_m1 term vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ pull-up of the load branch
Ne1in_p2 e1in_m1 s1 vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ pull-up of the load branch
Ne1in_p3 e1_in term_b e1in_m1 vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ pull-up of the decrement branch
Ne1in_p4 e1_in e1 e1in_m1 vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ pull-up of the decrement branch
Ne1in_p5 e1_in e0 e1in_m1 vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ pull-up of the decrement branch
Ne1in_n1 e1_in term e1in_s1 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of two
Ne1in_n2 e1in_s1 s1 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of two
Ne1in_n3 e1_in term_b e1in_s2 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of three, counter rate timing
Ne1in_n4 e1in_s2 e1 e1in_s3 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of three, counter rate timing
Ne1in_n5 e1in_s3 e0 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of three, counter rate timing
Nfe1_p1 fe1_x ck fe1_c vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch clock device, next to the output
Nfe1_p2 fe1_c e1_in vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch, minimum at the counter rate
Nfe1_n1 fe1_x e1_in vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch
Nfe1_p3 fe1_y ck vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic precharge
Nfe1_n2 fe1_y fe1_x fe1_e vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic evaluation
Nfe1_n3 fe1_e ck vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic clock foot
Nfe1_p4 e1 fe1_y vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch
Nfe1_n4 e1 ck fe1_f vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch clock device, next to the output
Nfe1_n5 fe1_f fe1_y vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch

* modulus control, divide by 5 while the S counter is not zero
Nmcb_p1 mcb_m e1 vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ stack of two
Nmcb_p2 mc_b e0 mcb_m vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ stack of two
Nmcb_n1 mc_b e1 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ parallel pull-down
Nmcb_n2 mc_b e0 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ parallel pull-down
Nmc_p mc mc_b vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ drives nine prescaler gates
Nmc_n mc mc_b vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ drives nine prescaler gates

* first period of the count
Nff_p1 ff_x ck ff_c vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch clock device, next to the output
Nff_p2 ff_c term_b vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch, minimum at the counter rate
Nff_n1 ff_x term_b vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch
Nff_p3 ff_y ck vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic precharge
Nff_n2 ff_y ff_x ff_e vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic evaluation
Nff_n3 ff_e ck vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic clock foot
Nff_p4 first ff_y vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch
Nff_n4 first ck ff_f vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch clock device, next to the output
Nff_n5 ff_f ff_y vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch
Nfirstb_p first_b first vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ light load on the flip-flop
Nfirstb_n first_b first vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ light load on the flip-flop

* terminal-count pulse in the low phase of the first prescaler period of each count; its rising edge comes two
* input cycles after that period starts whatever the modulus, so it marks a fixed input edge
* (N - 1 cycles after the previous count began)
* The retime block must arm on it within the same ring cycle, so it follows clk4 itself, two inverters ahead of
* ck; first changes only after a rising ck, while clk4 already holds tc low.
Ntc_p1 tc_m first_b vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ stack of two, edge set by ck
Ntc_p2 tc clk4 tc_m vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ stack of two, taken from clk4 ahead of the counter clock buffer
Ntc_n1 tc first_b vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ drives the retime input
Ntc_n2 tc clk4 vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ drives the retime input
Ndiv_p div_out first_b vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ output to the logic
Ndiv_n div_out first_b vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ output to the logic

* reset loads P, S and the first period while clk4 is held low, so that the prescaler's reset state is the
* end of a first period
Nrstb_p rst_b rst vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ slow control input
Nrstb_n rst_b rst vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ slow control input
Nload_n0 d0 rst p0 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ load switch
Nload_p0 d0 rst_b p0 vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ load switch
Nload_n1 d1 rst p1 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ load switch
Nload_p1 d1 rst_b p1 vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ load switch
Nload_n2 d2 rst p2 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ load switch
Nload_p2 d2 rst_b p2 vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ load switch
Nload_n3 e0 rst s0 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ load switch
Nload_p3 e0 rst_b s0 vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ load switch
Nload_n4 e1 rst s1 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ load switch
Nload_p4 e1 rst_b s1 vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ load switch
Nload_p5 first rst_b vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ sets the first period

* wire loads
Cw_ck_b ck_b vss {wire_cap*cap_factor}
Cw_ck ck vss {wire_cap*cap_factor}
Cw_d0_b d0_b vss {wire_cap*cap_factor}
Cw_d0 d0 vss {wire_cap*cap_factor}
Cw_d1_b d1_b vss {wire_cap*cap_factor}
Cw_d1 d1 vss {wire_cap*cap_factor}
Cw_term_m1 term_m1 vss {wire_cap*cap_factor}
Cw_d2 d2 vss {wire_cap*cap_factor}
Cw_term_m2 term_m2 vss {wire_cap*cap_factor}
Cw_term term vss {wire_cap*cap_factor}
Cw_term_b term_b vss {wire_cap*cap_factor}
Cw_d0in_m d0in_m vss {wire_cap*cap_factor}
Cw_d0_in d0_in vss {wire_cap*cap_factor}
Cw_d0in_s1 d0in_s1 vss {wire_cap*cap_factor}
Cw_d0in_s2 d0in_s2 vss {wire_cap*cap_factor}
Cw_fd0_x fd0_x vss {wire_cap*cap_factor}
Cw_fd0_c fd0_c vss {wire_cap*cap_factor}
Cw_fd0_y fd0_y vss {wire_cap*cap_factor}
Cw_fd0_e fd0_e vss {wire_cap*cap_factor}
Cw_fd0_f fd0_f vss {wire_cap*cap_factor}
Cw_dec1_m dec1_m vss {wire_cap*cap_factor}
Cw_dec1 dec1 vss {wire_cap*cap_factor}
Cw_dec1_s1 dec1_s1 vss {wire_cap*cap_factor}
Cw_dec1_s2 dec1_s2 vss {wire_cap*cap_factor}
Cw_d1in_m d1in_m vss {wire_cap*cap_factor}
Cw_d1_in d1_in vss {wire_cap*cap_factor}
Cw_d1in_s1 d1in_s1 vss {wire_cap*cap_factor}
Cw_d1in_s2 d1in_s2 vss {wire_cap*cap_factor}
Cw_fd1_x fd1_x vss {wire_cap*cap_factor}
Cw_fd1_c fd1_c vss {wire_cap*cap_factor}
Cw_fd1_y fd1_y vss {wire_cap*cap_factor}
Cw_fd1_e fd1_e vss {wire_cap*cap_factor}
Cw_fd1_f fd1_f vss {wire_cap*cap_factor}
Cw_d2in_m1 d2in_m1 vss {wire_cap*cap_factor}
Cw_d2_in d2_in vss {wire_cap*cap_factor}
Cw_d2in_m2 d2in_m2 vss {wire_cap*cap_factor}
Cw_d2in_s1 d2in_s1 vss {wire_cap*cap_factor}
Cw_d2in_s2 d2in_s2 vss {wire_cap*cap_factor}
Cw_d2in_s3 d2in_s3 vss {wire_cap*cap_factor}
Cw_fd2_x fd2_x vss {wire_cap*cap_factor}
Cw_fd2_c fd2_c vss {wire_cap*cap_factor}
Cw_fd2_y fd2_y vss {wire_cap*cap_factor}
Cw_fd2_e fd2_e vss {wire_cap*cap_factor}
Cw_fd2_f fd2_f vss {wire_cap*cap_factor}
Cw_e0_b e0_b vss {wire_cap*cap_factor}
Cw_e0 e0 vss {wire_cap*cap_factor}
Cw_e0in_m1 e0in_m1 vss {wire_cap*cap_factor}
Cw_e0_in e0_in vss {wire_cap*cap_factor}
Cw_e1 e1 vss {wire_cap*cap_factor}
Cw_e0in_s1 e0in_s1 vss {wire_cap*cap_factor}
Cw_e0in_s2 e0in_s2 vss {wire_cap*cap_factor}
Cw_e0in_s3 e0in_s3 vss {wire_cap*cap_factor}
Cw_fe0_x fe0_x vss {wire_cap*cap_factor}
Cw_fe0_c fe0_c vss {wire_cap*cap_factor}
Cw_fe0_y fe0_y vss {wire_cap*cap_factor}
Cw_fe0_e fe0_e vss {wire_cap*cap_factor}
Cw_fe0_f fe0_f vss {wire_cap*cap_factor}
Cw_e1in_m1 e1in_m1 vss {wire_cap*cap_factor}
Cw_e1_in e1_in vss {wire_cap*cap_factor}
Cw_e1in_s1 e1in_s1 vss {wire_cap*cap_factor}
Cw_e1in_s2 e1in_s2 vss {wire_cap*cap_factor}
Cw_e1in_s3 e1in_s3 vss {wire_cap*cap_factor}
Cw_fe1_x fe1_x vss {wire_cap*cap_factor}
Cw_fe1_c fe1_c vss {wire_cap*cap_factor}
Cw_fe1_y fe1_y vss {wire_cap*cap_factor}
Cw_fe1_e fe1_e vss {wire_cap*cap_factor}
Cw_fe1_f fe1_f vss {wire_cap*cap_factor}
Cw_mcb_m mcb_m vss {wire_cap*cap_factor}
Cw_mc_b mc_b vss {wire_cap*cap_factor}
Cw_ff_x ff_x vss {wire_cap*cap_factor}
Cw_ff_c ff_c vss {wire_cap*cap_factor}
Cw_ff_y ff_y vss {wire_cap*cap_factor}
Cw_ff_e ff_e vss {wire_cap*cap_factor}
Cw_first first vss {wire_cap*cap_factor}
Cw_ff_f ff_f vss {wire_cap*cap_factor}
Cw_first_b first_b vss {wire_cap*cap_factor}
Cw_tc_m tc_m vss {wire_cap*cap_factor}
Cw_rst_b rst_b vss {wire_cap*cap_factor}
.ends swallow
