# tests/test_char.py: a Liberty group's recorded inputs key (16 hex digits on the line
# '    /* ucfg inputs KEY: ...') replaced by zeros, so it is not the current key
s/^\(    \/\* ucfg inputs \)[0-9a-f]\{16\}:/\10000000000000000:/
