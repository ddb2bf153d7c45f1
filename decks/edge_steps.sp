meas tran v_{{edge}}_leave when v({{output}})={{leave_level}} {{output_dir}}=1
meas tran v_{{edge}}_arrive when v({{output}})={{arrive_level}} {{output_dir}}=1
let v_{{edge}}_points = length(time)
let v_{{edge}}_before = mean(time lt v_{{edge}}_leave) * length(time)
let v_{{edge}}_after = mean(time gt v_{{edge}}_arrive) * length(time)
echo "{{edge}}_points = $&v_{{edge}}_points"
echo "{{edge}}_before = $&v_{{edge}}_before"
echo "{{edge}}_after = $&v_{{edge}}_after"
