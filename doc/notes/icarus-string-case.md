# Icarus and a case statement on a string

The first judge testbench picked its synthetic set with a case statement on a string
plusarg. Icarus 13 compiled it, then printed "%cmp/u operand width mismatch" at run time
and ran the first item for every value, so every set was judged as the ideal one.

Fix: tests/cases/inl_measure/judge_tb.sv picks its set with $test$plusargs, as +middle.
