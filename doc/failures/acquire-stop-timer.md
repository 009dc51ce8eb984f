# Acquisition run did not stop after the pump closed

The acquisition deck stops the transient through a timer node that a current source charges once cp_en is
high. The source gave 10 nA into 1 pF, which reaches the 1 V stop level after 100 us instead of 100 ns, so a run
went on towards its 1.6 us end after the search had frozen at 449 ns. The source now gives 10 uA, and the run
stops 100 ns after the pump is enabled.
