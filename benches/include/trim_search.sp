* trim_search: the trim procedure of master_bias, as a .control block for whole-IP decks.
* Include it after the harness and before the deck's own .control block:
*   .param code=16
*   .include $ROOT/benches/include/harness.sp
*   .include $ROOT/benches/include/trim_search.sp
* It needs .param code and the harness's Vimon (imon held at 0.9 V; imon is sourced by
* the IP, so i(vimon) > 0) and a supply whose DC value is {vdd} (a ramped supply takes
* "DC {vdd} PWL(...)"). Procedure, by .op runs only: a successive approximation on imon
* (imon rises with the code) finds the highest code with imon <= 10 uA in 5 runs, then
* that code and the next are compared and the nearer to 10 uA kept (the lower on a tie).
* It leaves the circuit reset at that code (alterparam) for the deck's analysis, and
* prints trim_code. A run keeps its mismatch sample through alterparam and reset.
.control
set tr_code = 0
foreach tr_bit 16 8 4 2 1
  let tr_try = $tr_code + $tr_bit
  set tr_tryv = "$&tr_try"
  alterparam code = $tr_tryv
  reset
  op
  if i(vimon) <= 10e-6
    set tr_code = "$tr_tryv"
  end
end
alterparam code = $tr_code
reset
op
let tr_elo = abs(i(vimon) - 10e-6)
set tr_elov = "$&tr_elo"
let tr_up = $tr_code + 1
set tr_upv = "$&tr_up"
if $tr_upv <= 31
  alterparam code = $tr_upv
  reset
  op
  if abs(i(vimon) - 10e-6) < $tr_elov
    set tr_code = "$tr_upv"
  end
end
alterparam code = $tr_code
reset
echo "trim_code = $tr_code"
.endc
