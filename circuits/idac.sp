.subckt idac vdd vss sleep relock nbias code6 code5 code4 code3 code2 code1 code0 vn vp
.param fin_area=7.29e-16 fin_perimeter=5.4e-8

* control inverters
Nsleepbp sleepb sleep vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum inverter
Nsleepbn sleepb sleep vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum inverter
Nrelockbp relockb relock vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum inverter
Nrelockbn relockb relock vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum inverter

* thermometer decoder of code6..code4, segment j on while the upper code exceeds j; segment 3 takes code6
Nc4invp code4b code4 vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nc4invn code4b code4 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt1norpa t1nor_x code6 vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt1norpb t1b code5 t1nor_x vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt1norna t1b code6 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt1nornb t1b code5 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt1invp t1 t1b vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt1invn t1 t1b vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt5nandpa t5b code6 vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt5nandpb t5b code5 vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt5nandna t5b code6 t5nand_x vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt5nandnb t5nand_x code5 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt5invp t5 t5b vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt5invn t5 t5b vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt0nandpa t0 t1b vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt0nandpb t0 code4b vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt0nandna t0 t1b t0nand_x vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt0nandnb t0nand_x code4b vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt6norpa t6nor_x t5b vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt6norpb t6 code4b t6nor_x vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt6norna t6 t5b vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt6nornb t6 code4b vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt2aoipa t2_x code6 vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt2aoipb t2b code5 t2_x vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt2aoipc t2b code4 t2_x vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt2aoina t2b code6 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt2aoinb t2b code5 t2_y vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt2aoinc t2_y code4 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt2invp t2 t2b vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt2invn t2 t2b vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt4oaipa t4b code6 vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt4oaipb t4_x code5 vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt4oaipc t4b code4 t4_x vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt4oaina t4b code6 t4_y vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt4oainb t4_y code5 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt4oainc t4_y code4 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt4invp t4 t4b vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level
Nt4invn t4 t4b vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum gate, static level

* base current, each stack 12 devices in series whose fin count is its weight in units
Nbaseon sum sleepb base_on vss nmos_lvt nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_perimeter} pdej={100*fin_perimeter} $ switch as wide as its stack, matched to the bias switch
Nbase_1 base_on nbias base_1 vss nmos_lvt nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_perimeter} pdej={100*fin_perimeter} $ I0 of 100 units sets the slow end of each band
Nbase_2 base_1 nbias base_2 vss nmos_lvt nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_perimeter} pdej={100*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbase_3 base_2 nbias base_3 vss nmos_lvt nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_perimeter} pdej={100*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbase_4 base_3 nbias base_4 vss nmos_lvt nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_perimeter} pdej={100*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbase_5 base_4 nbias base_5 vss nmos_lvt nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_perimeter} pdej={100*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbase_6 base_5 nbias base_6 vss nmos_lvt nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_perimeter} pdej={100*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbase_7 base_6 nbias base_7 vss nmos_lvt nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_perimeter} pdej={100*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbase_8 base_7 nbias base_8 vss nmos_lvt nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_perimeter} pdej={100*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbase_9 base_8 nbias base_9 vss nmos_lvt nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_perimeter} pdej={100*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbase_10 base_9 nbias base_10 vss nmos_lvt nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_perimeter} pdej={100*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbase_11 base_10 nbias base_11 vss nmos_lvt nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_perimeter} pdej={100*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbase_12 base_11 nbias vss vss nmos_lvt nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_perimeter} pdej={100*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion

* seven thermometer segments of 16 units
Nseg0on sum t0 seg0_on vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ switch as wide as its stack, matched to the bias switch
Nseg0_1 seg0_on nbias seg0_1 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ 16 units
Nseg0_2 seg0_1 nbias seg0_2 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg0_3 seg0_2 nbias seg0_3 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg0_4 seg0_3 nbias seg0_4 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg0_5 seg0_4 nbias seg0_5 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg0_6 seg0_5 nbias seg0_6 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg0_7 seg0_6 nbias seg0_7 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg0_8 seg0_7 nbias seg0_8 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg0_9 seg0_8 nbias seg0_9 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg0_10 seg0_9 nbias seg0_10 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg0_11 seg0_10 nbias seg0_11 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg0_12 seg0_11 nbias vss vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg1on sum t1 seg1_on vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ switch as wide as its stack, matched to the bias switch
Nseg1_1 seg1_on nbias seg1_1 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ 16 units
Nseg1_2 seg1_1 nbias seg1_2 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg1_3 seg1_2 nbias seg1_3 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg1_4 seg1_3 nbias seg1_4 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg1_5 seg1_4 nbias seg1_5 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg1_6 seg1_5 nbias seg1_6 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg1_7 seg1_6 nbias seg1_7 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg1_8 seg1_7 nbias seg1_8 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg1_9 seg1_8 nbias seg1_9 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg1_10 seg1_9 nbias seg1_10 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg1_11 seg1_10 nbias seg1_11 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg1_12 seg1_11 nbias vss vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg2on sum t2 seg2_on vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ switch as wide as its stack, matched to the bias switch
Nseg2_1 seg2_on nbias seg2_1 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ 16 units
Nseg2_2 seg2_1 nbias seg2_2 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg2_3 seg2_2 nbias seg2_3 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg2_4 seg2_3 nbias seg2_4 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg2_5 seg2_4 nbias seg2_5 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg2_6 seg2_5 nbias seg2_6 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg2_7 seg2_6 nbias seg2_7 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg2_8 seg2_7 nbias seg2_8 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg2_9 seg2_8 nbias seg2_9 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg2_10 seg2_9 nbias seg2_10 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg2_11 seg2_10 nbias seg2_11 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg2_12 seg2_11 nbias vss vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg3on sum code6 seg3_on vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ switch as wide as its stack, matched to the bias switch
Nseg3_1 seg3_on nbias seg3_1 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ 16 units
Nseg3_2 seg3_1 nbias seg3_2 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg3_3 seg3_2 nbias seg3_3 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg3_4 seg3_3 nbias seg3_4 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg3_5 seg3_4 nbias seg3_5 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg3_6 seg3_5 nbias seg3_6 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg3_7 seg3_6 nbias seg3_7 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg3_8 seg3_7 nbias seg3_8 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg3_9 seg3_8 nbias seg3_9 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg3_10 seg3_9 nbias seg3_10 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg3_11 seg3_10 nbias seg3_11 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg3_12 seg3_11 nbias vss vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg4on sum t4 seg4_on vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ switch as wide as its stack, matched to the bias switch
Nseg4_1 seg4_on nbias seg4_1 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ 16 units
Nseg4_2 seg4_1 nbias seg4_2 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg4_3 seg4_2 nbias seg4_3 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg4_4 seg4_3 nbias seg4_4 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg4_5 seg4_4 nbias seg4_5 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg4_6 seg4_5 nbias seg4_6 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg4_7 seg4_6 nbias seg4_7 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg4_8 seg4_7 nbias seg4_8 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg4_9 seg4_8 nbias seg4_9 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg4_10 seg4_9 nbias seg4_10 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg4_11 seg4_10 nbias seg4_11 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg4_12 seg4_11 nbias vss vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg5on sum t5 seg5_on vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ switch as wide as its stack, matched to the bias switch
Nseg5_1 seg5_on nbias seg5_1 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ 16 units
Nseg5_2 seg5_1 nbias seg5_2 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg5_3 seg5_2 nbias seg5_3 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg5_4 seg5_3 nbias seg5_4 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg5_5 seg5_4 nbias seg5_5 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg5_6 seg5_5 nbias seg5_6 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg5_7 seg5_6 nbias seg5_7 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg5_8 seg5_7 nbias seg5_8 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg5_9 seg5_8 nbias seg5_9 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg5_10 seg5_9 nbias seg5_10 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg5_11 seg5_10 nbias seg5_11 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg5_12 seg5_11 nbias vss vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg6on sum t6 seg6_on vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ switch as wide as its stack, matched to the bias switch
Nseg6_1 seg6_on nbias seg6_1 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ 16 units
Nseg6_2 seg6_1 nbias seg6_2 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg6_3 seg6_2 nbias seg6_3 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg6_4 seg6_3 nbias seg6_4 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg6_5 seg6_4 nbias seg6_5 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg6_6 seg6_5 nbias seg6_6 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg6_7 seg6_6 nbias seg6_7 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg6_8 seg6_7 nbias seg6_8 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg6_9 seg6_8 nbias seg6_9 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg6_10 seg6_9 nbias seg6_10 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg6_11 seg6_10 nbias seg6_11 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nseg6_12 seg6_11 nbias vss vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion

* binary lower bits
Nbit3on sum code3 bit3_on vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ switch as wide as its stack, matched to the bias switch
Nbit3_1 bit3_on nbias bit3_1 vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 units
Nbit3_2 bit3_1 nbias bit3_2 vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit3_3 bit3_2 nbias bit3_3 vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit3_4 bit3_3 nbias bit3_4 vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit3_5 bit3_4 nbias bit3_5 vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit3_6 bit3_5 nbias bit3_6 vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit3_7 bit3_6 nbias bit3_7 vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit3_8 bit3_7 nbias bit3_8 vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit3_9 bit3_8 nbias bit3_9 vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit3_10 bit3_9 nbias bit3_10 vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit3_11 bit3_10 nbias bit3_11 vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit3_12 bit3_11 nbias vss vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit2on sum code2 bit2_on vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ switch as wide as its stack, matched to the bias switch
Nbit2_1 bit2_on nbias bit2_1 vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 units
Nbit2_2 bit2_1 nbias bit2_2 vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit2_3 bit2_2 nbias bit2_3 vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit2_4 bit2_3 nbias bit2_4 vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit2_5 bit2_4 nbias bit2_5 vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit2_6 bit2_5 nbias bit2_6 vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit2_7 bit2_6 nbias bit2_7 vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit2_8 bit2_7 nbias bit2_8 vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit2_9 bit2_8 nbias bit2_9 vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit2_10 bit2_9 nbias bit2_10 vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit2_11 bit2_10 nbias bit2_11 vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit2_12 bit2_11 nbias vss vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit1on sum code1 bit1_on vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ switch as wide as its stack, matched to the bias switch
Nbit1_1 bit1_on nbias bit1_1 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 units
Nbit1_2 bit1_1 nbias bit1_2 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit1_3 bit1_2 nbias bit1_3 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit1_4 bit1_3 nbias bit1_4 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit1_5 bit1_4 nbias bit1_5 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit1_6 bit1_5 nbias bit1_6 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit1_7 bit1_6 nbias bit1_7 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit1_8 bit1_7 nbias bit1_8 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit1_9 bit1_8 nbias bit1_9 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit1_10 bit1_9 nbias bit1_10 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit1_11 bit1_10 nbias bit1_11 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit1_12 bit1_11 nbias vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit0on sum code0 bit0_on vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ switch as wide as its stack, matched to the bias switch
Nbit0_1 bit0_on nbias bit0_1 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 unit
Nbit0_2 bit0_1 nbias bit0_2 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit0_3 bit0_2 nbias bit0_3 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit0_4 bit0_3 nbias bit0_4 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit0_5 bit0_4 nbias bit0_5 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit0_6 bit0_5 nbias bit0_6 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit0_7 bit0_6 nbias bit0_7 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit0_8 bit0_7 nbias bit0_8 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit0_9 bit0_8 nbias bit0_9 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit0_10 bit0_9 nbias bit0_10 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit0_11 bit0_10 nbias bit0_11 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion
Nbit0_12 bit0_11 nbias vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one of 12 in series, the long gate that puts the unit in moderate inversion

* pmos diode and the copy into the nmos diode
Npdiode sum sum vdd vdd pmos_lvt nfin=21 asej={21*fin_area} adej={21*fin_area} psej={21*fin_perimeter} pdej={21*fin_perimeter} $ 3 times the current density of a 7-fin diode at 3 times the unit current, so vp against code stays
Npcopy ndrain sum vdd vdd pmos_lvt nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perimeter} pdej={7*fin_perimeter} $ a third of the DAC current into the nmos diode
Nndiode ndrain ndrain vss vss nmos_lvt nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perimeter} pdej={7*fin_perimeter} $ 7 fins against the 30-fin starving nmos keeps the starving light

* low-pass on vp and vn, pole near 10 MHz
Rp sum vp {20e3*res_factor}
Cp vp vdd {0.8e-12*cap_factor}
Rn ndrain vn {20e3*res_factor}
Cn vn vss {0.8e-12*cap_factor}

* resistor bypass while relocking
Npbypn sum relock vp vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ transmission gate, low resistance against 20 kohm
Npbypp sum relockb vp vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ transmission gate, low resistance against 20 kohm
Nnbypn ndrain relock vn vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ transmission gate, low resistance against 20 kohm
Nnbypp ndrain relockb vn vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ transmission gate, low resistance against 20 kohm

* sleep, starving devices off
Nvpoff vp sleepb vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ pulls vp to vdd
Nsumoff sum sleepb vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ pulls the pmos diode to vdd
Nvnoff vn sleep vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ pulls vn to vss
Nndoff ndrain sleep vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ pulls the nmos diode to vss

* wire loads
Cw1 sleepb vss {wire_cap*cap_factor}
Cw2 relockb vss {wire_cap*cap_factor}
Cw3 code4b vss {wire_cap*cap_factor}
Cw4 t1b vss {wire_cap*cap_factor}
Cw5 t1nor_x vss {wire_cap*cap_factor}
Cw6 t1 vss {wire_cap*cap_factor}
Cw7 t5b vss {wire_cap*cap_factor}
Cw8 t5nand_x vss {wire_cap*cap_factor}
Cw9 t5 vss {wire_cap*cap_factor}
Cw10 t0 vss {wire_cap*cap_factor}
Cw11 t0nand_x vss {wire_cap*cap_factor}
Cw12 t6 vss {wire_cap*cap_factor}
Cw13 t6nor_x vss {wire_cap*cap_factor}
Cw14 t2b vss {wire_cap*cap_factor}
Cw15 t2_x vss {wire_cap*cap_factor}
Cw16 t2_y vss {wire_cap*cap_factor}
Cw17 t2 vss {wire_cap*cap_factor}
Cw18 t4b vss {wire_cap*cap_factor}
Cw19 t4_x vss {wire_cap*cap_factor}
Cw20 t4_y vss {wire_cap*cap_factor}
Cw21 t4 vss {wire_cap*cap_factor}
Cw22 base_on vss {wire_cap*cap_factor}
Cw23 base_1 vss {wire_cap*cap_factor}
Cw24 base_2 vss {wire_cap*cap_factor}
Cw25 base_3 vss {wire_cap*cap_factor}
Cw26 base_4 vss {wire_cap*cap_factor}
Cw27 base_5 vss {wire_cap*cap_factor}
Cw28 base_6 vss {wire_cap*cap_factor}
Cw29 base_7 vss {wire_cap*cap_factor}
Cw30 base_8 vss {wire_cap*cap_factor}
Cw31 base_9 vss {wire_cap*cap_factor}
Cw32 base_10 vss {wire_cap*cap_factor}
Cw33 base_11 vss {wire_cap*cap_factor}
Cw34 seg0_on vss {wire_cap*cap_factor}
Cw35 seg0_1 vss {wire_cap*cap_factor}
Cw36 seg0_2 vss {wire_cap*cap_factor}
Cw37 seg0_3 vss {wire_cap*cap_factor}
Cw38 seg0_4 vss {wire_cap*cap_factor}
Cw39 seg0_5 vss {wire_cap*cap_factor}
Cw40 seg0_6 vss {wire_cap*cap_factor}
Cw41 seg0_7 vss {wire_cap*cap_factor}
Cw42 seg0_8 vss {wire_cap*cap_factor}
Cw43 seg0_9 vss {wire_cap*cap_factor}
Cw44 seg0_10 vss {wire_cap*cap_factor}
Cw45 seg0_11 vss {wire_cap*cap_factor}
Cw46 seg1_on vss {wire_cap*cap_factor}
Cw47 seg1_1 vss {wire_cap*cap_factor}
Cw48 seg1_2 vss {wire_cap*cap_factor}
Cw49 seg1_3 vss {wire_cap*cap_factor}
Cw50 seg1_4 vss {wire_cap*cap_factor}
Cw51 seg1_5 vss {wire_cap*cap_factor}
Cw52 seg1_6 vss {wire_cap*cap_factor}
Cw53 seg1_7 vss {wire_cap*cap_factor}
Cw54 seg1_8 vss {wire_cap*cap_factor}
Cw55 seg1_9 vss {wire_cap*cap_factor}
Cw56 seg1_10 vss {wire_cap*cap_factor}
Cw57 seg1_11 vss {wire_cap*cap_factor}
Cw58 seg2_on vss {wire_cap*cap_factor}
Cw59 seg2_1 vss {wire_cap*cap_factor}
Cw60 seg2_2 vss {wire_cap*cap_factor}
Cw61 seg2_3 vss {wire_cap*cap_factor}
Cw62 seg2_4 vss {wire_cap*cap_factor}
Cw63 seg2_5 vss {wire_cap*cap_factor}
Cw64 seg2_6 vss {wire_cap*cap_factor}
Cw65 seg2_7 vss {wire_cap*cap_factor}
Cw66 seg2_8 vss {wire_cap*cap_factor}
Cw67 seg2_9 vss {wire_cap*cap_factor}
Cw68 seg2_10 vss {wire_cap*cap_factor}
Cw69 seg2_11 vss {wire_cap*cap_factor}
Cw70 seg3_on vss {wire_cap*cap_factor}
Cw71 seg3_1 vss {wire_cap*cap_factor}
Cw72 seg3_2 vss {wire_cap*cap_factor}
Cw73 seg3_3 vss {wire_cap*cap_factor}
Cw74 seg3_4 vss {wire_cap*cap_factor}
Cw75 seg3_5 vss {wire_cap*cap_factor}
Cw76 seg3_6 vss {wire_cap*cap_factor}
Cw77 seg3_7 vss {wire_cap*cap_factor}
Cw78 seg3_8 vss {wire_cap*cap_factor}
Cw79 seg3_9 vss {wire_cap*cap_factor}
Cw80 seg3_10 vss {wire_cap*cap_factor}
Cw81 seg3_11 vss {wire_cap*cap_factor}
Cw82 seg4_on vss {wire_cap*cap_factor}
Cw83 seg4_1 vss {wire_cap*cap_factor}
Cw84 seg4_2 vss {wire_cap*cap_factor}
Cw85 seg4_3 vss {wire_cap*cap_factor}
Cw86 seg4_4 vss {wire_cap*cap_factor}
Cw87 seg4_5 vss {wire_cap*cap_factor}
Cw88 seg4_6 vss {wire_cap*cap_factor}
Cw89 seg4_7 vss {wire_cap*cap_factor}
Cw90 seg4_8 vss {wire_cap*cap_factor}
Cw91 seg4_9 vss {wire_cap*cap_factor}
Cw92 seg4_10 vss {wire_cap*cap_factor}
Cw93 seg4_11 vss {wire_cap*cap_factor}
Cw94 seg5_on vss {wire_cap*cap_factor}
Cw95 seg5_1 vss {wire_cap*cap_factor}
Cw96 seg5_2 vss {wire_cap*cap_factor}
Cw97 seg5_3 vss {wire_cap*cap_factor}
Cw98 seg5_4 vss {wire_cap*cap_factor}
Cw99 seg5_5 vss {wire_cap*cap_factor}
Cw100 seg5_6 vss {wire_cap*cap_factor}
Cw101 seg5_7 vss {wire_cap*cap_factor}
Cw102 seg5_8 vss {wire_cap*cap_factor}
Cw103 seg5_9 vss {wire_cap*cap_factor}
Cw104 seg5_10 vss {wire_cap*cap_factor}
Cw105 seg5_11 vss {wire_cap*cap_factor}
Cw106 seg6_on vss {wire_cap*cap_factor}
Cw107 seg6_1 vss {wire_cap*cap_factor}
Cw108 seg6_2 vss {wire_cap*cap_factor}
Cw109 seg6_3 vss {wire_cap*cap_factor}
Cw110 seg6_4 vss {wire_cap*cap_factor}
Cw111 seg6_5 vss {wire_cap*cap_factor}
Cw112 seg6_6 vss {wire_cap*cap_factor}
Cw113 seg6_7 vss {wire_cap*cap_factor}
Cw114 seg6_8 vss {wire_cap*cap_factor}
Cw115 seg6_9 vss {wire_cap*cap_factor}
Cw116 seg6_10 vss {wire_cap*cap_factor}
Cw117 seg6_11 vss {wire_cap*cap_factor}
Cw118 bit3_on vss {wire_cap*cap_factor}
Cw119 bit3_1 vss {wire_cap*cap_factor}
Cw120 bit3_2 vss {wire_cap*cap_factor}
Cw121 bit3_3 vss {wire_cap*cap_factor}
Cw122 bit3_4 vss {wire_cap*cap_factor}
Cw123 bit3_5 vss {wire_cap*cap_factor}
Cw124 bit3_6 vss {wire_cap*cap_factor}
Cw125 bit3_7 vss {wire_cap*cap_factor}
Cw126 bit3_8 vss {wire_cap*cap_factor}
Cw127 bit3_9 vss {wire_cap*cap_factor}
Cw128 bit3_10 vss {wire_cap*cap_factor}
Cw129 bit3_11 vss {wire_cap*cap_factor}
Cw130 bit2_on vss {wire_cap*cap_factor}
Cw131 bit2_1 vss {wire_cap*cap_factor}
Cw132 bit2_2 vss {wire_cap*cap_factor}
Cw133 bit2_3 vss {wire_cap*cap_factor}
Cw134 bit2_4 vss {wire_cap*cap_factor}
Cw135 bit2_5 vss {wire_cap*cap_factor}
Cw136 bit2_6 vss {wire_cap*cap_factor}
Cw137 bit2_7 vss {wire_cap*cap_factor}
Cw138 bit2_8 vss {wire_cap*cap_factor}
Cw139 bit2_9 vss {wire_cap*cap_factor}
Cw140 bit2_10 vss {wire_cap*cap_factor}
Cw141 bit2_11 vss {wire_cap*cap_factor}
Cw142 bit1_on vss {wire_cap*cap_factor}
Cw143 bit1_1 vss {wire_cap*cap_factor}
Cw144 bit1_2 vss {wire_cap*cap_factor}
Cw145 bit1_3 vss {wire_cap*cap_factor}
Cw146 bit1_4 vss {wire_cap*cap_factor}
Cw147 bit1_5 vss {wire_cap*cap_factor}
Cw148 bit1_6 vss {wire_cap*cap_factor}
Cw149 bit1_7 vss {wire_cap*cap_factor}
Cw150 bit1_8 vss {wire_cap*cap_factor}
Cw151 bit1_9 vss {wire_cap*cap_factor}
Cw152 bit1_10 vss {wire_cap*cap_factor}
Cw153 bit1_11 vss {wire_cap*cap_factor}
Cw154 bit0_on vss {wire_cap*cap_factor}
Cw155 bit0_1 vss {wire_cap*cap_factor}
Cw156 bit0_2 vss {wire_cap*cap_factor}
Cw157 bit0_3 vss {wire_cap*cap_factor}
Cw158 bit0_4 vss {wire_cap*cap_factor}
Cw159 bit0_5 vss {wire_cap*cap_factor}
Cw160 bit0_6 vss {wire_cap*cap_factor}
Cw161 bit0_7 vss {wire_cap*cap_factor}
Cw162 bit0_8 vss {wire_cap*cap_factor}
Cw163 bit0_9 vss {wire_cap*cap_factor}
Cw164 bit0_10 vss {wire_cap*cap_factor}
Cw165 bit0_11 vss {wire_cap*cap_factor}
Cw166 sum vss {wire_cap*cap_factor}
Cw167 ndrain vss {wire_cap*cap_factor}
.ends idac
