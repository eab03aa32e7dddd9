"""Cell model: spec, template, rules, function table, corners and the sizing record."""
