# expect: key 'kind' = 'harvester' unknown, allowed tap|pair|atten
kind harvester
name bad_kind_unknown
stages 1
