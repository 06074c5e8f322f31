Design notes
============

Each entry is a failure met while designing, with its cause and the fix that was built. The figures come
from the runs named in each entry.

Loop and benches
----------------

Whole-loop deck too slow
   The first whole transistor deck at typical (about 600 MOS) took 24.8 ms a time step in its timed
   20 ns run, so a 250 ns settling run would need about an hour on one thread. Each sg13_lv MOS costs
   about 12 us per Newton iteration (measured on a chain of 100 inverters), the deck takes about three
   iterations a step, and the 10 GHz tank holds the step at 2 ps. Fix: the whole chip is held to a
   budget of about 350 MOS. Ratios are made with fingers of one device instead of repeated units.

Stand-in flip-flops divided by 42
   The behavioural stand-ins of the dividers toggled once every 2.2 ns at a 10 GHz clock. XSPICE's
   d_dff has rise and fall delays of its own that default to 1 ns. Fix: every digital delay in
   model/stand_in is set explicitly.

Stand-in phase detector stuck high
   UP and DN latched high and never reset. The digital nets up and dn had the names of the analog ports
   UP and DN, which ngspice reads as the same nodes. Fix: digital nets inside a stand-in never reuse a
   port's name in any case.

Repeated time points in ngspice output
   wrdata writes a breakpoint twice, so reading a whole-loop record failed on a time that did not
   increase. Fix: pll.wave keeps the later of two rows at one time and still rejects time that goes
   backwards.
