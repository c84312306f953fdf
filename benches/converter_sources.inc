* DRIVER SUPPLY
* Both supplies ramp up in the first 10 ns, which gives every corner a
* plain operating point at zero.
vvddd vddd_src 0 pwl(0 0 10n {vddd})
rvddd vddd_src vddd 0.5

* CLOCK, 50 MHz, first rising edge at 10 ns
vclk clk_src 0 pulse(0 {vddd} 10n 100p 100p 9.9n 20n)
rclk clk_src clk 50

* REFERENCE
vref vref_src 0 {vref_level}
rref vref_src vref 10k
