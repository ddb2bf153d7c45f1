meas tran v_{{point}}_charge_rise integ i(v{{pin}}) from={{first_edge}}n to={{second_edge}}n
meas tran v_{{point}}_charge_fall integ i(v{{pin}}) from={{second_edge}}n to={{stop}}n
echo "{{point}}_charge_rise = $&v_{{point}}_charge_rise"
echo "{{point}}_charge_fall = $&v_{{point}}_charge_fall"
