Netlist conventions
===================

Every analog block is one hand-written ngspice subcircuit in its own file under
``analog/``. The leaf blocks are listed as cells in ``signoff/talring.toml``;
``analog/ring.sp`` and ``analog/talring.sp`` are the levels above them and are
included by the decks that need them. A deck never includes a leaf's own file
next to ``$SIGNOFF_NETLIST``, because ngspice keeps the first definition of a
subcircuit.

Ports
-----

Ports follow the block table of the architecture in the same order. A bus is
expanded most significant bit first, so ``coarse[4:0]`` is written
``coarse4 coarse3 coarse2 coarse1 coarse0``. Logic inputs swing from vss to vdd.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
   * - bias
     - iref pbias nbias vdd vss
   * - ring_source
     - pbias pfine coarse4..0 trim5..0 vring vdd vss
   * - ring_stage
     - inp inn outp outn injp injn vring vss
   * - ring
     - coarse4..0 trim5..0 pbias pfine inj outp outn vring vdd vss
   * - vtoi
     - vctrl vmid pfine pbias vdd vss
   * - pfd
     - ref div hold up upb dn dnb vdd vss
   * - cp
     - up upb dn dnb trim2..0 nbias pbias vctrl vdd vss
   * - lpf
     - vctrl vc1 vss
   * - preset
     - preset1 preset0 vctrl vc1 vmid hold vdd vss
   * - divider
     - clk ratio4..0 div vdd vss
   * - pulsegen
     - ref inj_en pbias pfine coarse4..0 inj vdd vss
   * - track
     - inj outp late vdd vss
   * - buffer
     - inp inn out vdd vss

The ring's ``outp`` and ``outn`` are the outputs of its first stage, which is
the stage whose ``injp`` is driven by ``inj``. Every other injection gate of the
ring is tied to vss inside ``ring``.

The ring B trim is a 6-bit two's complement code, so mid-scale is ``000000`` and
ring A's trim inputs are tied to vss. The preset code selects the ladder tap.

.. list-table::
   :header-rows: 1

   * - preset[1:0]
     - vctrl and vc1
     - hold
   * - 00
     - released, ladder off
     - low
   * - 01
     - 0.40 vdd
     - high
   * - 10
     - 0.50 vdd
     - high
   * - 11
     - 0.60 vdd
     - high

Bias lines
----------

``pbias`` and ``nbias`` are the gate lines of every current mirror. The unit
device is a stack of two devices of the same flavour with both gates on the
line. On ``pbias`` the unit is two pmos_lvt of nfin=4 from vdd, and on ``nbias``
two nmos_lvt of nfin=4 from vss. A unit carries 20 uA in saturation, and a
mirror leg of ``m`` units carries m times 20 uA. A leg of nfin=1 carries 5 uA.

Parameters
----------

Decks set these as ``.param`` before they include any block. The sign-off
header sets the first four.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - vdd
     - supply voltage
   * - rscale, cscale
     - spread of the ideal resistors and capacitors (the kit has none)
   * - wirescale
     - scale of every wire load, 2 under ``make wires2x``
   * - mismatch
     - scale of the threshold offsets, 0 in nominal runs and 1 in seeded runs

Devices
-------

Device names start with ``N``, as the BSIM-CMG model is loaded through OSDI.
Every device carries its threshold offset, which is zero unless ``mismatch`` is
set::

  Nm1 d g s b nmos_lvt nfin=8 m=2 delvtrand={mismatch*0.020/sqrt(8*2)*agauss(0,1,1)}

Each instance draws its own value. The draw follows ``.option seed``, so a
seeded run repeats exactly.

Wire loads
----------

Every net inside a leaf block carries 0.15 fF x wirescale to vss, written as
``Cw_<net> <net> vss {0.15f*wirescale}``. Port nets are loaded one level up:
every net between instances in ``ring`` and ``talring`` carries
1 fF x wirescale.

Simulation
----------

Decks use ``.option method=trap`` with at least 50 time steps a cycle of the
fastest clock for frequency, and 200 for jitter. Each ngspice run uses one
thread (``set num_threads=1``) and its own folder, whose ``.spiceinit`` loads
the BSIM-CMG model with ``osdi``. ngspice can abort with exit code 0, so every
run is checked for having reached its stop time.
