* trim_search: the trim procedure of master_bias, as a .control block.  The one copy of
* the procedure: every bias-dependent deck includes it, and measure/trim.py includes it in
* the deck it writes for the trim bench.
* Include it after the circuit and before the deck's own .control block:
*   .param code=16
*   .include $ROOT/benches/include/harness.sp
*   .include $ROOT/benches/include/trim_search.sp
* It needs, as the harness has them: .param code; the trim pins t0..t4 driven by VCVS
* Et0..Et4 (gain = the bit, 0 or 1, times vdd); a V source Vimon holding imon at 0.9 V
* (imon is sourced by the IP, so i(vimon) > 0); a supply whose DC value is {vdd} (a
* ramped supply takes "DC {vdd} PWL(...)").  A deck with .save lines saves i(vimon) too.
* Procedure, by .op runs only: a successive approximation on imon (imon rises with the
* code) finds the highest code with imon <= 10 uA in 5 runs, then that code and the next
* are compared and the nearer to 10 uA kept (the lower on a tie): 7 .op runs in all.
* Each trial sets the trim word by `alter` of the bit sources' gains (the first guesses,
* benches/include/nodeset_op.sp, read once with the deck, hold no node that follows a bit:
* guesses at the deck's `code` put every trial with other bits on the wrong logic state,
* and its .op fell back to the pseudo-transient: doc/failures.md F49).  At the end
* `alterparam code` is set to the found code, the circuit is rebuilt by `reset` at that code
* (a deck with a co-simulated controller, whose image runs once per ngspice process, trims
* a copy of itself: measure/function_trim.py), trim_code is printed and the word checked.
* The mismatch sample survives the reset: a device's threshold read before and after it
* agreed to 1e-9 V (ngspice on a gain run's deck at tt, sample 1).
*
* A deck with several copies of master_bias (the stability bench's loop copies) trims each
* copy on its own imon in the same 7 runs: before this include, a .control block sets
*   set tr_params = ( code code_open ... )     the trim parameter of each copy
*   set tr_imons  = ( vimon v.xo.vimon ... )   the V source on that copy's imon
*   set tr_bits   = ( et e.xo.et ... )         its bit sources, less the bit's digit
* (each imon source in the deck's .save lines, if it has any), and each copy's code is
* printed as trim_<parameter> (trim_code, trim_code_open, ...).  The copies are separate
* circuits on one ideal supply, so one .op reads them all.
.control
if $?tr_params = 0
  set tr_params = ( code )
  set tr_imons = ( vimon )
  set tr_bits = ( et )
end
if $#tr_params <> $#tr_imons
  echo "error: trim_search: tr_params and tr_imons differ in length"
  quit 1
end
if $#tr_params <> $#tr_bits
  echo "error: trim_search: tr_params and tr_bits differ in length"
  quit 1
end
set tr_codes = ( )
set tr_errs = ( )
foreach tr_p $tr_params
  set tr_codes = ( $tr_codes 0 )
  set tr_errs = ( $tr_errs 1 )
end
* steps 16 8 4 2 1: the successive approximation, each copy at its code plus the bit;
* 0: the found codes (their errors kept); -1: the next code up (31 has none), kept where
* nearer to 10 uA; -2: the word left at the chosen codes (no .op)
* warm-up: one .op at the deck's own word before the first trial.  On the whole IP with
* the extracted core a cold .op can fail and fall back to ngspice's pseudo-transient, which
* may leave the master bias off (imon near 0: every trial would then read "under
* 10 uA"); the trials after it start from a converged circuit.
* A deck whose copy was trimmed by another deck (the stability bench's reset-open and
* reset-closed decks take the word of the follower deck, the same copy) sets
*   set tr_given = ( 12 ... )                  the word of each copy
* before this include: no trials, the word is set, the circuit rebuilt and checked as below.
set tr_steps = ( 16 8 4 2 1 0 -1 -2 )
if $?tr_given
  if $#tr_given <> $#tr_params
    echo "error: trim_search: tr_given and tr_params differ in length"
    quit 1
  end
  set tr_codes = ( $tr_given )
  set tr_steps = ( -2 )
else
  op
end
foreach tr_step $tr_steps
  * the trial word of each copy, set by its bit sources
  set trk = 0
  set tr_tries = ( )
  foreach tr_p $tr_params
    let tr_t = $trk + 1
    set trk = "$&tr_t"
    let tr_c = $tr_codes[$trk]
    if $tr_step > 0
      let tr_c = tr_c + $tr_step
    end
    if $tr_step = -1
      let tr_c = tr_c + 1
      if tr_c > 31
        let tr_c = 31
      end
    end
    set tr_cv = "$&tr_c"
    set tr_tries = ( $tr_tries $tr_cv )
    set tr_pf = $tr_bits[$trk]
    set tri = 0
    foreach tr_w 1 2 4 8 16
      let tr_t = floor($tr_cv/$tr_w) - 2*floor($tr_cv/(2*$tr_w))
      set tr_bv = "$&tr_t"
      alter @{$tr_pf}{$tri}[gain] = $tr_bv
      let tr_t = $tri + 1
      set tri = "$&tr_t"
    end
  end
  if $tr_step > -2
    op
    set trk = 0
    set tr_new = ( )
    set tr_newe = ( )
    foreach tr_v $tr_imons
      let tr_t = $trk + 1
      set trk = "$&tr_t"
      let tr_e = abs(i($tr_v) - 10e-6)
      set tr_ev = "$&tr_e"
      set tr_keep = $tr_codes[$trk]
      set tr_kerr = $tr_errs[$trk]
      if $tr_step > 0
        if i($tr_v) <= 10e-6
          set tr_keep = $tr_tries[$trk]
        end
      end
      if $tr_step = 0
        set tr_kerr = $tr_ev
      end
      if $tr_step = -1
        if tr_e < $tr_errs[$trk]
          set tr_keep = $tr_tries[$trk]
        end
      end
      set tr_new = ( $tr_new $tr_keep )
      set tr_newe = ( $tr_newe $tr_kerr )
    end
    set tr_codes = ( $tr_new )
    set tr_errs = ( $tr_newe )
  end
end
* the chosen codes into the parameters (a later reset rebuilds at them), and printed
set trk = 0
foreach tr_p $tr_params
  let tr_t = $trk + 1
  set trk = "$&tr_t"
  alterparam $tr_p = $tr_codes[$trk]
  echo "trim_$tr_p = $tr_codes[$trk]"
end
* a mark for the posts (measure/mlib.py check_no_fallback): every .op after it, the check
* below and the deck's own, runs at the chosen words and must be Newton's (gmin and source
* stepping included), never ngspice's pseudo-transient fallback; the trials above read imon
* only and are not judged
echo "trim_word_op"
* a fresh circuit at the chosen words: `reset` rebuilds the deck from its parameters (the
* trial words' alters go; the mismatch sample stays: a device's threshold read before and
* after it agreed to 1e-9 V).  The trials' .op runs only read imon; on the whole IP an .op
* after a run of them can fail and fall back to ngspice's pseudo-transient, which leaves
* vcm and csa_amp's filtered tail bias unsettled (amp_out 0.53-0.61 V at ss_cold); from a
* fresh start, with the harness's nodesets, the .op at the chosen word converges
* (doc/failures.md F29).  Every analysis after this include starts from it.  A deck
* that sets tr_keep_circuit keeps its circuit as the trials left it: the stability bench's
* bias loop (benches/stability_bias.sp).  Its charge-loop copies are rebuilt: kept, the
* reset-open copy's .op converged with vcm's R_f chain unsettled (F25).
if $?tr_keep_circuit = 0
  reset
end
* check: at the chosen words every imon is within 4 % of 10 uA (a step is 3.1 %, so the
* nearest code is within 1.6 % and mismatch adds a fraction of that); a search misled by
* a failed .op stops the run here rather than leave the deck at a wrong word
op
foreach tr_v $tr_imons
  let tr_e = abs(i($tr_v) - 10e-6)/10e-6
  if tr_e > 0.04
    let tr_pc = 100*tr_e
    echo "error: trim_search: $tr_v is $&tr_pc % from 10 uA at the chosen word"
    quit 1
  end
end
.endc
