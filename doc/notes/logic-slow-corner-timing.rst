Logic missed 4 ns at the slow Liberty corner
============================================

The first RTL kept the loop filter's recurrence to 10 bits, but mapped with Yosys and abc to
ss_100C_1v60 and timed alone in OpenSTA with 5 % derates it had -1.4 ns of slack, and -9.5 ns at
ss_n40C_1v40. The whole of rx_logic, placed and sized by OpenROAD's repair_timing in a quick
script outside the project, showed -4.9 ns. A flip-flop there takes about 0.9 ns from clock to
output and each cell 0.4 to 0.9 ns, so a cycle holds about six cells. The long paths were the
phase detector in front of an adder whose operand the vote selected, Yosys sharing the three
candidate sums into one, ripple compares and chained bit counts, and the step timer's 16-bit
compares in the state logic.

The phase register now adds each vote's step ahead and the vote only selects the sum, with the
code part's carry picked from shared plus and minus one. The frequency and the fine phase count
in 4-bit parts with registered carries, the votes reach the frequency, lock detect and dLev a
cycle late, bit counts are balanced trees, wide compares and sums are spread over registered
steps, and the timer counts down to a registered flag. The loop filter alone then met 4 ns at
ss_100C_1v60 once sized (+0.23 ns), and the quick script gave about -1 ns for the whole logic with
Kogge-Stone adders, the worst path being the phase detector into the phase register. The stock
flow has not been run on it.
