* edge {{edge}}: {{pin}} {{input_dir}} to {{output}} {{output_dir}}, slew {{slew}} ns, load {{load}} pF, restarted at {{restart}} ns
alter @v{{pin}}[pwl] = [ {{points}} ]
{{side}}
alter cload = {{load}}p
alter @vhold[pwl] = [ 0 0 1n 0 ]
* from DC to the restart with longer steps
tran {{bridge_step}}n {{restart}}n 0 {{bridge_max}}n
let v_{{edge}}_bridge = length(time)
set {{edge}}_bridge = "$&v_{{edge}}_bridge"
{{capture}}
* the held nodes start where the first run ended, and the input edge continues
{{release}}
alter @vhold[pwl] = [ 0 1 {{half_release}}n 1 {{release_time}}n 0 ]
alter @v{{pin}}[pwl] = [ {{restart_points}} ]
tran {{max_step}}n {{stop}}n 0 {{max_step}}n
meas tran v_{{edge}}_delay trig v({{pin}}) val={{input_level}} {{input_dir}}=1 targ v({{output}}) val={{output_level}} {{output_dir}}=1
meas tran v_{{edge}}_transition trig v({{output}}) val={{edge_from}} {{output_dir}}=1 targ v({{output}}) val={{edge_to}} {{output_dir}}=1
meas tran v_{{edge}}_settled find v({{output}}) at={{end}}n
{{steps}}
echo "{{edge}}_delay = $&v_{{edge}}_delay"
echo "{{edge}}_transition = $&v_{{edge}}_transition"
echo "{{edge}}_settled = $&v_{{edge}}_settled"
echo "{{edge}}_bridge = ${{edge}}_bridge"
destroy all
