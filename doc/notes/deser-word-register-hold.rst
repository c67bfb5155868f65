Deserialiser word-register hold
===============================

The word register of the deserialiser was first clocked too late against the shift of its
chains. With small clock buffers driving nets of about 45 fF at a fan-out of 12 to 17, the word
clock arrived about 490 ps after clkb while the chains shifted about 290 ps after clk, which left
265 ps of hold at the slow corner. The buffers were sized to a fan-out of 4 to 6 from the delay
tables, and the hold is now 282 ps at the slow corner, 325 ps at tt and 363 ps at the fast one.
The rest of the offset is one flip-flop delay and one buffer, which come with a word clock taken
from a counter on clkb.
