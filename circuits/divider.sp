* pulse-swallow divider, N = 4P + S
.subckt divider vdd vss sleep clk p2 p1 p0 s1 s0 rst tc div_out
Xclkbuf vdd vss sleep clk clock clkbuf
Xprescaler vdd vss clock mc rst clk4 prescaler
Xswallow vdd vss clk4 p2 p1 p0 s1 s0 rst mc tc div_out swallow

* wire loads
Cclock clock vss {wire_cap*cap_factor}
Cmc mc vss {wire_cap*cap_factor}
Cclk4 clk4 vss {wire_cap*cap_factor}
.ends divider
