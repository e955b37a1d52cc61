Balance loop of the pump
========================

The pump sets its down legs with an amplifier that holds the dump node at
vctrl through ng. Three forms failed before the present one, in the cp
pulse bench at tt unless said.

The first had 250 fF on dump, a 10 uA tail and ng loaded by 2 pF in series
with 5 kohm, and it settled within 6 ns. With lone up and down pulses of 100
and 300 ps, the down current came out up to 9.7 % above the up current. A
lone down pulse leaves the up legs charging dump at 70 mV/ns, and the
resistor passed half of that rise to ng within the pulse, so the down legs
sped up during their own pulse. The dump capacitor is now 4 pF, the tail
2.5 uA and the resistor 22 kohm, which puts the crossover near 6 MHz, and
the bench takes the difference of up and down from pulses that start
together, as in lock, so that dump does not move.

The second used one pMOS mirror as the amplifier load, with ng as the
output. On nominal devices dump sat 4 mV below vctrl at 0.50 vdd and 26 mV
below at 0.75 vdd, which gave 5.8 % between up and down. The pair's drains
sat at the diode voltage on one side and at ng on the other, and at 0.75 vdd
the pair leaves saturation, so the drain difference became an input offset.
Both drains now sit on like diodes, and two mirrors turn the two currents
into the current at ng.

The third had two-high mirrors of 256 fins. It gave 11 mV of dump offset at
ss on nominal devices, from the drain voltage difference between each
mirror's diode and output. With two-high mirrors of 32 fins and a pair of 128
fins a side, one seed in 16 gave 5.4 % from 20 mV of offset. The mirrors are now four-high stacks of 128 fins and
the pair has 512 fins a side, which leaves 4.5 mV at ss on nominal devices
and, with the steering switches halved since, 4.1 % on the worst of 64
seeds.

Two faults of the bench came up on the way. A capacitor across the ideal
vctrl source made the trapezoidal rule ring in the source current and stop
the run with a time step too small, and pulse breakpoints closer than the
default minimum break did the same, so the deck has no capacitor there and
sets minbreak to 1 fs.

Withdrawn in the closed loop
----------------------------

The fourth form met the 5 % matching over 64 seeds in the block benches, but
the loop bench at tt (commit 75bfe50) gave a settling error of 194.7 ps and a
model gap of 1913 % of the step. The settling run's detector error grew to
386 ps over about 40 reference cycles after the 100 ps step while vc1 rose,
so the loop drove the wrong way. A dn pulse of 100 ps or more steers the down
legs away from dump while the up legs keep charging it, and the balance
amplifier, with its crossover near 6 MHz, moves ng during the pulse train and
leaves a net up charge. The pulse bench had only tested offsets up to 35 ps
into a held vctrl, which does not show it. Starting the run with the detector
idle and dump at vctrl cut the error to 10.2 ps only after that excursion.

The pump was returned to the replica-leg form at its 5 uA unit (the first
loop's, 0.26 ps settling error at tt), the controller's trim table was
halved to match, and the 2.5 uA unit and the 5 % seeded matching stay open.
A balance loop for a later attempt has to hold ng still through pulses of a
few hundred picoseconds, for example by sampling dump only while both sides
are steered to it.
