| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest frequency of band 31 at most fine current, lower of the two rings (transistors) | at least 6 | 7.426 | GHz | ss | 7.426 | 9.382 | met on the schematic |
| injection lock range at 6.0 GHz, ratio 24, where a full phase reset gives 2.08 % (transistors) | at least 2 | 1.598 | % | ss | 1.598 | 1.811 | missed on the schematic (stretch) |
| integrated jitter 100 kHz to 100 MHz at 5 GHz, injection on (estimate from .noise and impulse sensitivity) | at most 4 | 1.212 | ps | ss | 1.212 | 1.212 | met on the schematic |
| reference spur at the output, injection on, ring B trim preset (transistors, closed loop) | at most -35 | -23.278 | dBc | ss | -34.998 | -23.278 | missed on the schematic |
| least output duty cycle over the mismatch seeds (transistors, buffer bench) | at least 47 | 47.93 | % | ss | 47.93 | 48.77 | met on the schematic |
| worst setup slack of the routed controller at the kit's slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| fine position, as a share of the span, that a band chosen for 5.0 GHz at one end of 0 to 100 C needs at the other end (transistors) | at least 10, at most 90 | 16.47 | % | ff | 16.47 | 75.68 | met on the schematic |
