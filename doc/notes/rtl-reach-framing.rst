Lane beyond reach repaired without a reach error
================================================

A lane whose channel has a further pole of four UI could not be framed at the equaliser's mid-scale code, so it was given up in word alignment and repaired with `eq` still at 8 and no reach error. The equaliser loop only runs after word alignment, so it never saw that lane. Lanes that are not framed at the time-out, or that show errors in the framed check, now have `eq` raised to 15 and are searched or checked once more, and a lane that still fails at code 15 gets its reach error.
