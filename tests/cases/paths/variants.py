# writes the damaged and timed variants of worst.txt, a report written here in the form that OpenSTA 3.1
# gives with the marker lines of sta/paths.tcl, for tests/check_paths.test
import re

worst = open('worst.txt').read()
first = worst[worst.index('Startpoint: g3'):worst.index('Startpoint: g2')]


def flip(text):
    lines = []
    for line in text.split('\n'):
        match = re.match(r'^(.*\d) ([v^]) (.*)$', line)
        if match:
            line = match.group(1) + ' ' + ('v' if match.group(2) == '^' else '^') + ' ' + match.group(3)
        lines.append(line)
    return '\n'.join(lines)


def write(name, text):
    open(name, 'w').write(text)


fall = flip(first)
write('no_end.txt', worst.replace('mazarc end\n', ''))
write('warning.txt', worst.replace('Path Type: max\n', 'Warning: parasitic net foo not found.\n', 1))
write('cut.txt', '\n'.join(worst.split('\n')[:20]) + '\nmazarc end\n')
write('garbled.txt', worst.replace('0.2502    0.6482 v _24_', '0.2502    0.64x2 v _24_'))
write('no_paths.txt', 'mazarc path 0 launch rise\nNo paths found.\nmazarc end\n')
write('time.txt', 'mazarc path 0 launch rise\n' + first + 'mazarc path 0 launch fall\n' + fall + 'mazarc end\n')
write('time_other_path.txt', 'mazarc path 0 launch rise\n' + first + 'mazarc path 0 launch fall\n'
      + fall.replace('_24_', '_25_') + 'mazarc end\n')
write('time_missing.txt', 'mazarc path 0 launch rise\n' + first + 'mazarc end\n')
