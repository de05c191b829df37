* CLOCK FOR THE CO-SIMULATED CONTROLLER
* The clock reaches only the controller model, so it stays a logic signal. An analog
* clock here would add some 25 time points a cycle and nothing that the analog sees.
vclock_control clock_control 0 1
aclock clock_control clk clock_20mhz
.model clock_20mhz d_osc(cntl_array=[0 2] freq_array=[20e6 20e6] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
