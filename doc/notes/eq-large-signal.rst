Equaliser best code sits far below its small-signal match
=========================================================

On PRBS7 through a 6 dB line, the tallest eye came at codes 3 to 4 at both the
typical and slow corners (eq_codes testbench, schematic), although the code
whose small-signal peaking matches the line's 6 dB is 12 to 13. Two effects
put it there. Every code step moves current out of the direct path, so the
gain at 1 GHz is highest near codes 4 to 7 and falls above them, and the eye height
follows that gain. The direct pair is also linear only to about 100 mV of
input, so it compresses long runs of the 0.6 V pad swing, which acts as extra
equalisation. With a quarter of the swing, the eye that is most open for its
own swing moves from code 4 or 5 to code 8.

The circuit was left as it is, because a larger overdrive would take the tail
below the headroom that the DAC needs at the slow corner. Four units of fixed
direct-path current, in place of three, bring the code-15 peaking from 9.5 dB
to 8.4 dB at slow and spread the steps more evenly. Note that pulse responses
for the model must come from a transient at the line's real amplitude, one for
each code, never from the AC sweep.
