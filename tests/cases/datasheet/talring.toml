[[spec]]
name = "range_high"
figure = "ring.fmax_ghz"
min = 6.0
unit = "GHz"
about = "highest frequency of band 31 at most fine current, lower of the two rings (transistors)"

[[spec]]
name = "injection_range_n24"
figure = "injection.lock_range_n24_pct"
min = 2.0
unit = "%"
stretch = true
about = "injection lock range at 6.0 GHz, ratio 24, where a full phase reset gives 2.08 % (transistors)"

[[spec]]
name = "jitter"
figure = "jitter.rms_ps"
max = 4.0
unit = "ps"
corners = ["ss"]
reason = "the specification states integrated jitter at the slow corner"
about = "integrated jitter 100 kHz to 100 MHz at 5 GHz, injection on (estimate from .noise and impulse sensitivity)"

[[spec]]
name = "ref_spur"
figure = "loop.spur_dbc"
max = -35
unit = "dBc"
about = "reference spur at the output, injection on, ring B trim preset (transistors, closed loop)"

[[spec]]
name = "duty_low"
figure = "buffer.duty_min_pct"
min = 47
unit = "%"
about = "least output duty cycle over the mismatch seeds (transistors, buffer bench)"

[[spec]]
name = "setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the OpenROAD flow times the kit's own slow and fast corners with a 5 % derate; the row reads its worst once"
about = "worst setup slack of the routed controller at the kit's slow and fast corners, 5 % derate"

[[spec]]
name = "temp_hold"
figure = "ring.temp_hold_pct"
min = 10
max = 90
unit = "%"
about = "fine position, as a share of the span, that a band chosen for 5.0 GHz at one end of 0 to 100 C needs at the other end (transistors)"
