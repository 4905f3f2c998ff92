# jelscope measures

from .table import MeasureError, read_table, write_table

__all__ = ["MeasureError", "read_table", "write_table"]
