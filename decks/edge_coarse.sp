* edge {{edge}}: {{pin}} {{input_dir}} to {{output}} {{output_dir}}, slew {{slew}} ns, load {{load}} pF, from DC
alter @v{{pin}}[pwl] = [ {{points}} ]
{{side}}
alter cload = {{load}}p
tran {{step}}n {{stop}}n
meas tran v_{{edge}}_delay trig v({{pin}}) val={{input_level}} {{input_dir}}=1 targ v({{output}}) val={{output_level}} {{output_dir}}=1
meas tran v_{{edge}}_edge trig v({{output}}) val={{edge_from}} {{output_dir}}=1 targ v({{output}}) val={{edge_to}} {{output_dir}}=1
meas tran v_{{edge}}_settle when v({{output}})={{settle_level}} {{output_dir}}=1
meas tran v_{{edge}}_leave when v({{output}})={{leave_level}} {{output_dir}}=1
echo "{{edge}}_delay = $&v_{{edge}}_delay"
echo "{{edge}}_edge = $&v_{{edge}}_edge"
echo "{{edge}}_settle = $&v_{{edge}}_settle"
echo "{{edge}}_leave = $&v_{{edge}}_leave"
destroy all
