Sweep windows against the logic pipeline
========================================

The first training sequencer stepped a code, waited for it to settle,
started a window that discarded three words, counted 16 and then decided.
On the ideal loopback bench each code took 23 words, and the deskew took
1945 words and the reference sweep 1540, against budgets of 1800 and 1300.
The three discarded words were also too few. A change of the bytes on
``rx_d`` reaches the checker's figures five to six words after the code
changes, through the falling-edge capture, ``des8to16``, the hand-over to
``rx_ck1`` and the checker register, and a seeded checker needs the previous
word as well. With a longer discard of eight words and steps every 18 words,
the last counted words of each code already held bits of the next code, and
each reference run lost its last code.

The sweeps and the density search now step the code every 19 words whatever
the results, and each window discards the pipeline on its own counter, so
the count of one code overlaps the discard of the next. Each code costs 16
counted words and three free words, as budgeted, and the deskew takes 1630
words and the reference sweep 1293 on the same bench. The discard is a
register, eight words at reset. On the bench, discards of 7 and 8 give the
exact clean runs, 6 loses the first code of each run and 9 the last.
