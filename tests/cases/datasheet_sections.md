# Title

## First

| Name | Value |
|---|---|
| first | 1 |

## Second

| Name | Value |
|---|---|
| second | 2 |

## Third

| Name | Value |
|---|---|
| third | 3 |
