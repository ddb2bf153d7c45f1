* edge {{edge}}: driver output {{output_dir}}, pre-driver ramp {{slew}} ns, load {{load}} pF, from DC
alter @vin[pwl] = [ {{ramp}} ]
alter cload = {{load}}p
tran {{step}}n {{stop}}n 0 {{step}}n
{{measures}}
destroy all
