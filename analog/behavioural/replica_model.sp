* replica_model
.subckt replica_model sense div vdd vss c0=5e9 c1=0 c2=0 vlow=0 vhigh=0.7 ratio=20 cload=1f

* ring A's fine leg on pfine
Cload sense vss {cload}

* ring A frequency against the sensed pfine, the fit of the corner's own ring A runs
Bfreq freq vss V={c0}+{c1}*min(max(v(sense),{vlow}),{vhigh})+{c2}*pow(min(max(v(sense),{vlow}),{vhigh}),2)

* divided phase as a quadrature oscillator, one volt a phasor
Bx vss x I=1p*(-2*pi*v(freq)/{ratio}*v(y)+1e8*(1-v(x)*v(x)-v(y)*v(y))*v(x))
By vss y I=1p*(2*pi*v(freq)/{ratio}*v(x)+1e8*(1-v(x)*v(x)-v(y)*v(y))*v(y))
Cx x vss 1p
Cy y vss 1p

* div rises as x rises through zero
Bdiv drive vss V={vdd}*0.5*(1+tanh(v(x)/0.02))
Rdiv drive div 1k
.ends
