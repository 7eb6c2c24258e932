# Unmet figures

| figure | target | measured | where | what limits it |
|---|---|---|---|---|
| ulx_case rate | >= 1 GHz | 0.5 GHz | case | case |

End of list: 1 row(s); crc32 42e2cccc of the lines above.
