meas tran v_{{edge}}_charge integ i(v{{pin}}) from={{first_edge}}n to={{end}}n
echo "{{edge}}_charge = $&v_{{edge}}_charge"
