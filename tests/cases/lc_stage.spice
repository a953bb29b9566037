* The LC oscillator of lc_tank.spice driving an RC stage (4 k into 50 fF, 200 ps): the edge jitter of the
* stage's output from its resistor's noise is kT/C over the square of the output's slew rate.
*@ circuit
rloss tank 0 62.83
ctank tank 0 25.33p
bgm 0 tank i = 2.387m*tanh(v(tank)/0.05)
rstage tank out 4k
cstage out 0 50f
*@ running
ltank tank 0 1n
istart 0 tank pwl(0 0 10p 10m 60p 10m 70p 0)
*@ held
