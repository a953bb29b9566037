* LC oscillator of known phase diffusion: the tank's loss resistor is the only noise source, and a
* noiseless tanh transconductor (a behavioural source) sets the amplitude. 1 nH with 25.33 pF is 1 GHz,
* R gives a Q of 10, and the transconductance is three times 1/R.
*@ circuit
rloss tank 0 62.83
ctank tank 0 25.33p
bgm 0 tank i = 2.387m*tanh(v(tank)/0.05)
*@ running
ltank tank 0 1n
istart 0 tank pwl(0 0 10p 10m 60p 10m 70p 0)
*@ held
