Deskew loop never called locked
===============================

On noise-free tables the deskew loop reached the transition in 40 word clocks and then stopped stepping, with the edges on CKE reading late and those on CKEB reading early in equal numbers. The accumulator never passed its threshold again, so the loop never reversed, never counted as locked, and the step timed out and gave up every lane. A lane now also counts as locked after 16 words without a step.
