.subckt bbpd vdd vss clk d early
.param fin_area=7.29e-16 fin_perimeter=5.4e-8

* The amplifier compares d against clk itself, so that it balances where the two edges coincide
* whatever its aperture delay. A mirror amplifier clocked by d, with its own buffers and latch, gives d
* exactly the load that clk sees.

* sense amplifier, clocked by clk
Nstail st clk vss vss nmos_lvt nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter} $ as wide as one input device
Nsind sxd d st vss nmos_lvt nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter} $ data input, 3.6 mV sigma, since its offset moves the flip by about 0.04 ps a mV even behind sharp buffers
Nsinc sxc clk st vss nmos_lvt nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter} $ clock input, matches the data input
Nslnd sod soc sxd vss nmos_lvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ latch pull-down, half the input device
Nslnc soc sod sxc vss nmos_lvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ latch pull-down
Nslpd sod soc vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ latch pull-up, holds the losing side high
Nslpc soc sod vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ latch pull-up
Nsrod sod clk vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ output reset, done well inside 4 ns
Nsroc soc clk vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ output reset
Nsrxd sxd clk vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ internal reset, clears the last imbalance
Nsrxc sxc clk vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ internal reset

* buffers between the amplifier and the latch, so that the latch state cannot load one side more
Nsbnd sset sod vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ small load on the amplifier output
Nsbpd sset sod vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ small load on the amplifier output
Nsbnc sreset soc vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ matches the data side
Nsbpc sreset soc vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ matches the data side

* decision latch of two NOR gates, set when the data side falls first
Nsqpr sxq sreset vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ series pull-up, doubled
Nsqpf sq sqb sxq vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ series pull-up, doubled
Nsqnr sq sreset vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ clears sq on a late decision
Nsqnf sq sqb vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ feedback pull-down
Nsbps sxb sset vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ series pull-up, doubled
Nsbpf sqb sq sxb vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ series pull-up, doubled
Nsbns sqb sset vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ clears sqb on an early decision
Nsbnf sqb sq vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ feedback pull-down

* output, with a dummy on the other latch node
Nsonq early sqb vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ drives one logic input
Nsopq early sqb vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ drives one logic input
Nsdnq sqd sq vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ dummy, loads sq like sqb
Nsdpq sqd sq vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ dummy

* mirror amplifier, clocked by d, the same devices with clk and d swapped
Nmtail mt d vss vss nmos_lvt nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter} $ mirror of the tail
Nmind mxd clk mt vss nmos_lvt nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter} $ mirror of the data input
Nminc mxc d mt vss nmos_lvt nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perimeter} pdej={48*fin_perimeter} $ mirror of the clock input
Nmlnd mod moc mxd vss nmos_lvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ mirror latch pull-down
Nmlnc moc mod mxc vss nmos_lvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ mirror latch pull-down
Nmlpd mod moc vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ mirror latch pull-up
Nmlpc moc mod vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ mirror latch pull-up
Nmrod mod d vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ mirror output reset
Nmroc moc d vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ mirror output reset
Nmrxd mxd d vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ mirror internal reset
Nmrxc mxc d vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ mirror internal reset

* mirror buffers, latch and output, a load only
Nmbnd mset mod vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ mirror buffer
Nmbpd mset mod vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ mirror buffer
Nmbnc mreset moc vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ mirror buffer
Nmbpc mreset moc vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ mirror buffer
Nmqpr mxq mreset vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ mirror latch
Nmqpf mq mqb mxq vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ mirror latch
Nmqnr mq mreset vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ mirror latch
Nmqnf mq mqb vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ mirror latch
Nmbps mxb mset vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ mirror latch
Nmbpf mqb mq mxb vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ mirror latch
Nmbns mqb mset vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ mirror latch
Nmbnf mqb mq vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ mirror latch
Nmonq mearly mqb vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ mirror output
Nmopq mearly mqb vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ mirror output
Nmdnq mqd mq vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ mirror dummy
Nmdpq mqd mq vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ mirror dummy

* wire loads
Cw1 st vss {wire_cap*cap_factor}
Cw2 sxd vss {wire_cap*cap_factor}
Cw3 sxc vss {wire_cap*cap_factor}
Cw4 sod vss {wire_cap*cap_factor}
Cw5 soc vss {wire_cap*cap_factor}
Cw6 sq vss {wire_cap*cap_factor}
Cw7 sqb vss {wire_cap*cap_factor}
Cw8 sxq vss {wire_cap*cap_factor}
Cw9 sxb vss {wire_cap*cap_factor}
Cw10 sqd vss {wire_cap*cap_factor}
Cw11 mt vss {wire_cap*cap_factor}
Cw12 mxd vss {wire_cap*cap_factor}
Cw13 mxc vss {wire_cap*cap_factor}
Cw14 mod vss {wire_cap*cap_factor}
Cw15 moc vss {wire_cap*cap_factor}
Cw16 mq vss {wire_cap*cap_factor}
Cw17 mqb vss {wire_cap*cap_factor}
Cw18 mxq vss {wire_cap*cap_factor}
Cw19 mxb vss {wire_cap*cap_factor}
Cw20 mqd vss {wire_cap*cap_factor}
Cw21 mearly vss {wire_cap*cap_factor}
Cw22 sset vss {wire_cap*cap_factor}
Cw23 sreset vss {wire_cap*cap_factor}
Cw24 mset vss {wire_cap*cap_factor}
Cw25 mreset vss {wire_cap*cap_factor}
.ends bbpd
