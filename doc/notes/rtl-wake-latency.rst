Latency moved by a word in a wake
=================================

With seed 5 the wake case came back error-free, but with user words 8 words late where they had been 9 before idle, or the reverse. Each FIFO restarts from its synchronised write pointer, and when the lane clock's edges sit close to the word clock's, that pointer can be taken a clock earlier or later than in training. Lane alignment measures lanes only against each other, so it kept all of them one word off together. The core die now sends the marker before user words only when its word count is a multiple of 4. The chiplet notes its own count when user words first start, and after a wake it starts them again on that same count, which puts back the word gained or lost. Lanes start one word after the last marker arrival in training, so that a wake can make up a word in either direction, and a wake that would need more than three words of delay in a lane retrains instead. The wake now takes up to 30 word clocks.
