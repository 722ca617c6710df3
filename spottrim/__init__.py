"""Production trim procedure and measurement code of spottrim_ina."""
