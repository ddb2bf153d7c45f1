* point {{point}}: {{pin}} to {{output}}, slew {{slew}} ns, load {{load}} pF
alter @v{{pin}}[pwl] = [ {{ramp}} ]
{{side}}
alter cload = {{load}}p
tran {{step}}n {{stop}}n 0 {{max_step}}n
meas tran v_{{point}}_cell_fall trig v({{pin}}) val={{input_rise}} rise=1 targ v({{output}}) val={{output_fall}} fall=1
meas tran v_{{point}}_cell_rise trig v({{pin}}) val={{input_fall}} fall=1 targ v({{output}}) val={{output_rise}} rise=1
meas tran v_{{point}}_fall_transition trig v({{output}}) val={{fall_upper}} fall=1 targ v({{output}}) val={{fall_lower}} fall=1
meas tran v_{{point}}_rise_transition trig v({{output}}) val={{rise_lower}} rise=1 targ v({{output}}) val={{rise_upper}} rise=1
meas tran v_{{point}}_settled_low find v({{output}}) at={{second_edge}}n
meas tran v_{{point}}_settled_high find v({{output}}) at={{end}}n
{{charge}}
echo "{{point}}_cell_fall = $&v_{{point}}_cell_fall"
echo "{{point}}_cell_rise = $&v_{{point}}_cell_rise"
echo "{{point}}_fall_transition = $&v_{{point}}_fall_transition"
echo "{{point}}_rise_transition = $&v_{{point}}_rise_transition"
echo "{{point}}_settled_low = $&v_{{point}}_settled_low"
echo "{{point}}_settled_high = $&v_{{point}}_settled_high"
destroy all
