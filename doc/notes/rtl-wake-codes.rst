Codes moved around idle and wake
================================

The wake case saw one unit of `dsk` or `qd` change between idle and the first error-free word after wake. The loops were stopped one clock after the sequencer entered idle, so a step could still land in that clock, and they were restarted before the first user words came out. The loops now stop in the same clock as the step changes, and restart 16 word clocks after user words resume. The DLL also steps only when 14 of 16 samples of `pd` agree, because with noise a locked DLL stepped every few tens of word clocks.
