meas tran v_{{edge}}_charge integ i(v{{pin}}) from={{first_edge}}n to={{half}}n
meas tran v_{{edge}}_charge_settled integ i(v{{pin}}) from={{first_edge}}n to={{end}}n
echo "{{edge}}_charge = $&v_{{edge}}_charge"
echo "{{edge}}_charge_settled = $&v_{{edge}}_charge_settled"
