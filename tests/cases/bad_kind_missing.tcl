# expect: key 'kind' missing (required), allowed tap|pair|atten
name bad_kind_missing
stages 1
