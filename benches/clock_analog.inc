* CLOCK FOR THE GATE-LEVEL CONTROLLER
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclock clock_source clk 50
