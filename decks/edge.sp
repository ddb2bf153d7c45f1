* edge {{edge}}: {{pin}} {{input_dir}} to {{output}} {{output_dir}}, slew {{slew}} ns, load {{load}} pF, from DC
alter @v{{pin}}[pwl] = [ {{points}} ]
{{side}}
alter cload = {{load}}p
{{hold}}
tran {{max_step}}n {{stop}}n 0 {{max_step}}n
meas tran v_{{edge}}_delay trig v({{pin}}) val={{input_level}} {{input_dir}}=1 targ v({{output}}) val={{output_level}} {{output_dir}}=1
meas tran v_{{edge}}_transition trig v({{output}}) val={{edge_from}} {{output_dir}}=1 targ v({{output}}) val={{edge_to}} {{output_dir}}=1
meas tran v_{{edge}}_settled find v({{output}}) at={{end}}n
{{charge}}
{{steps}}
echo "{{edge}}_delay = $&v_{{edge}}_delay"
echo "{{edge}}_transition = $&v_{{edge}}_transition"
echo "{{edge}}_settled = $&v_{{edge}}_settled"
destroy all
