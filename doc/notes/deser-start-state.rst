Deserialiser start-up states forced at the wrong node
=====================================================

Forcing the divider's state at time zero by setting only the flip-flop outputs gave two identical
start-ups out of four. With clkb high at time zero the slave latch is transparent, and the master,
left free, decided the state. Forcing the master nodes as well gives the four distinct word
alignments, each with the same latency.
