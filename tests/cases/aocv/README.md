# AOCV cases

| File | Holds | Used for |
| --- | --- | --- |
| `two_inverters.v` | module `two_inverters`: port `in` to u1 (clkinv_8), net `w` from u1/Y to u2/A, u2 (clkinv_8) with its Y open | `derates_on_two_inverters_against_a_hand_calculation` in `src/aocv/sta.rs`: OpenSTA times it with the committed sample Liberty `lib/sard_tt_025C_1v80.lib` and a SPEF of a made-up two-resistor wire that the test writes, once without and once with the derate script, and the derated arrival is held to 1.1 x the cell delays plus 1.3 x the wire delay of the run without |
