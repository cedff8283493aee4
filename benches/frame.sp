* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
iiref vdd iref 100n
vagsrc agsrc 0 {vdd/2}
ragsrc agsrc vag 1k
xcag vag 0 cap_cmim w=100u l=100u

* CLOCK
vclk clksrc 0 pulse(0 {vdd} {tclk/4} 20n 20n {tclk/2-20n} {tclk})
rclk clksrc clk 1k
