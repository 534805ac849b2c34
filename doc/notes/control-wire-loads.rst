Control wires sized for the planned column
==========================================

The control block kept two estimates from the plan's 3.6 um column pitch after the column was
drawn at 5.86 um. The latch-reopen replica row carried 11.52 fF on WWLR and RWLR, where a real
row carries 56.3 fF of WWL and 36.3 fF of RWL (16 columns of the extracted 3.52 fF and 2.27 fF).
LE and LEB carried 11.52 fF each, 58 um at 0.2 fF/um, where 16 drawn columns span 93.8 um. The
split of a repeated read's energy showed the first, and the replica's RWLR fell 38 ps ahead of
the selected RWL at tt (scratch runs of the energy and access benches, extracted column). The
replica exists so that the input latches reopen only after the real wordlines are low, so a
replica lighter than a row works against its purpose.

The replica now carries a drawn row's wires and LE and LEB 18.76 fF each. On the slice with the
extracted column (``signoff sim signoff/outread.toml``): read access at ss_cold 2.0223 ns and
window slack 593.8 ps, no bit error in ``function`` at tt, and a repeated read ratio of 56.1 %
at tt, up from 54.3 %. The latches now close later, and the hold time grew from 0 ps to
15.6 ps at sf, 1.08 V, -40 C, the largest of the ``hold`` runs at the five processes at -40 C,
sf, fs and ff at 105 C, tt at 27 C, ss at 105 C and ff at 1.08 V, -40 C. The hold margin to a
kit flip-flop launch at ff, 1.32 V, -40 C is 99.9 ps against the 50 ps of its row.
