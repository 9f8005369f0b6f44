Receive FIFO entries written out of order
=========================================

The first smoke run of the logic bench framed every lane and found every marker, and then every lane failed the PRBS check with 63 errors in 64 words. The write side indexed its four entries with the Gray-coded write pointer, so it filled them in the order 0, 1, 3, 2, while the read side counted 0, 1, 2, 3. The framing word and the marker frame repeat, so a swapped pair of entries left them intact, and only the PRBS words showed it. The write side now decodes its Gray pointer to a binary index before it selects the entry.
