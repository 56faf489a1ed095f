* Clock receive coil termination: damps the coil's self-resonance ahead of the clock preamp
.subckt clock_term in_p in_n
* The receive coil rings at its 26 GHz self-resonance after every lobe. At ff, with both neighbouring
* data lanes switching on the clock coil, the ring's first swing after a trailing lobe reached 30 mV
* against the limiter's 20 mV threshold after its band, and the limiter toggled on it. The preamp's
* own 500 ohm across the coil leaves that ring; this resistor in parallel damps it further. The data
* lanes keep the preamp's damping only, because their slicers sample the lobe's peak, not the ring.
Rdamp in_p in_n {200*res_scale} $ 143 ohm with the preamp's 500: 350 to 250 ohm still left extra edges at tt or ff over 32 seeds
.ends clock_term
