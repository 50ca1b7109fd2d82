Design failures
===============

Each entry is a failure met while designing cotton-rx, with its cause and the
fix that was made.

Noise source at the wrong temperature
-------------------------------------

The noise bench first held its 50 ohm source at 290 K with an instance
parameter ``temp=16.85``. A source resistor alone then read a noise figure of
0.39 dB instead of 0 dB. ngspice 45 takes that instance temperature as 317 K
at every circuit temperature, while ``dtemp`` works as documented. The source
resistor is now noiseless (``noisy=0``) and the measurement adds its noise at
290 K, which a test with a matched attenuator at 85 C checks.
