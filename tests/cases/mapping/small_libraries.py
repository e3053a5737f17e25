# writes small.lib and no_nand.lib, hand-sized Liberty files for tests/mapping.test
def table(kind, base):
    return f'''          {kind} ("delay_2x2") {{
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("{base:.3f}, {base+0.5:.3f}", \\
              "{base+0.2:.3f}, {base+0.9:.3f}");
          }}'''


def timing(related, sense, when=None, base=0.05):
    w = f'\n        when : "{when}";' if when else ''
    tabs = '\n'.join(table(k, base + i * 0.01) for i, k in enumerate(['cell_rise', 'rise_transition', 'cell_fall', 'fall_transition']))
    return f'''      timing () {{
        related_pin : "{related}";
        timing_sense : {sense};
        timing_type : combinational;{w}
{tabs}
      }}'''


def pin_in(name, cap):
    return f'''    pin ("{name}") {{
      direction : input;
      capacitance : {cap};
    }}'''


cells = [
    ('sky130_fd_sc_hd__inv_8', 12.5, [pin_in('A', 0.0166)], 'Y', '!A', None,
     [timing('A', 'negative_unate')]),
    ('sky130_fd_sc_hd__xnor2_1', 8.75, [pin_in('A', 0.0044), pin_in('B', 0.0045)], 'Y', '(A&B) | (!A&!B)', None,
     [timing('A', 'negative_unate', '!B', 0.06), timing('A', 'positive_unate', 'B', 0.07), timing('A', 'non_unate', None, 0.08),
      timing('B', 'negative_unate', '!A', 0.09), timing('B', 'positive_unate', 'A', 0.10), timing('B', 'non_unate', None, 0.11)]),
    ('sky130_fd_sc_hd__nand3b_4', 22.5, [pin_in('A_N', 0.0017), pin_in('B', 0.0088), pin_in('C', 0.0089)], 'Y', '(A_N) | (!B) | (!C)', None,
     [timing('A_N', 'positive_unate', None, 0.12), timing('B', 'negative_unate', None, 0.13), timing('C', 'negative_unate', None, 0.14)]),
    ('sky130_fd_sc_hd__einvp_1', 10.0, [pin_in('A', 0.0024), pin_in('TE', 0.0032)], 'Z', '!A', '!TE',
     [timing('A', 'negative_unate', None, 0.15)]),
]

out = ['/* written by tests/cases/mapping/small_libraries.py */',
       'library ("mazarc_hd__tt_025C_1v80") {', '  delay_model : "table_lookup";', '  time_unit : "1ns";',
       '  voltage_unit : "1V";', '  current_unit : "1mA";', '  leakage_power_unit : "1nW";',
       '  capacitive_load_unit (1, "pf");', '  nom_voltage : 1.8;', '  lu_table_template ("delay_2x2") {',
       '    variable_1 : input_net_transition;', '    variable_2 : total_output_net_capacitance;',
       '    index_1 ("1, 2");', '    index_2 ("1, 2");', '  }']
for name, area, pins, out_pin, func, three_state, timings in cells:
    out.append(f'  cell ("{name}") {{')
    out.append(f'    area : {area};')
    out += pins
    out.append(f'    pin ("{out_pin}") {{')
    out.append('      direction : output;')
    out.append(f'      function : "{func}";')
    if three_state:
        out.append(f'      three_state : "{three_state}";')
    out += timings
    out.append('    }')
    out.append('  }')
out.append('}')
text = '\n'.join(out) + '\n'
open('small.lib', 'w').write(text)

start = text.index('  cell ("sky130_fd_sc_hd__nand3b_4")')
end = text.index('  cell ("sky130_fd_sc_hd__einvp_1")')
open('no_nand.lib', 'w').write(text[:start] + text[end:])
