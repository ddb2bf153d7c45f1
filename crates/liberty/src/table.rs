// Lookup tables

use crate::{format_number, Group, Item, Value};

/// A table group such as `cell_rise`. Entries are `values[i1][i2]`; a 1-D
/// table has no `index_2` and one row, `values[0][i1]`, as in the file.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, PartialEq, thiserror::Error)]
pub enum TableError {
    #[error("table has no {0}")]
    Missing(&'static str),
    #[error("{attribute} entry {text:?} is not a number")]
    NotNumber { attribute: &'static str, text: String },
    #[error("{attribute} entry {value} is not finite")]
    NotFinite { attribute: &'static str, value: f64 },
    #[error("{axis} has {count} points, at least 2 are needed")]
    TooFewPoints { axis: &'static str, count: usize },
    #[error("{axis} does not increase after entry {position} ({previous} then {next})")]
    NotIncreasing {
        axis: &'static str,
        position: usize,
        previous: f64,
        next: f64,
    },
    #[error("{0} is given more than once")]
    Repeated(&'static str),
    #[error("values has {found}, the indices need {expected}")]
    Shape { expected: String, found: String },
}

#[derive(Debug, Clone, PartialEq, thiserror::Error)]
pub enum LookupError {
    #[error("{axis} value {value} is outside the table range {low} to {high}")]
    OutOfRange {
        axis: &'static str,
        value: f64,
        low: f64,
        high: f64,
    },
    #[error("{axis} value is NaN")]
    NotANumber { axis: &'static str },
    #[error(transparent)]
    Table(#[from] TableError),
}

/// Relative slack at the ends of an index, so that a point that is an
/// end value after a unit conversion still counts as inside.
const END_TOLERANCE: f64 = 1e-9;

impl Table {
    pub fn from_group(group: &Group) -> Result<Table, TableError> {
        let index_1 = numbers(group, "index_1")?
            .ok_or(TableError::Missing("index_1"))?
            .concat();
        let index_2 = numbers(group, "index_2")?.map(|rows| rows.concat()).unwrap_or_default();
        let values = numbers(group, "values")?.ok_or(TableError::Missing("values"))?;
        let table = Table {
            index_1,
            index_2,
            values,
        };
        table.check()?;
        Ok(table)
    }

    /// Sizes, order and finiteness of indices and entries.
    pub fn check(&self) -> Result<(), TableError> {
        check_axis("index_1", &self.index_1)?;
        let (rows, columns) = if self.index_2.is_empty() {
            (1, self.index_1.len())
        } else {
            check_axis("index_2", &self.index_2)?;
            (self.index_1.len(), self.index_2.len())
        };

        let shape_ok = self.values.len() == rows && self.values.iter().all(|row| row.len() == columns);
        if !shape_ok {
            let lengths: Vec<String> = self.values.iter().map(|row| row.len().to_string()).collect();
            return Err(TableError::Shape {
                expected: format!("{rows} rows of {columns}"),
                found: format!("{} rows of [{}]", self.values.len(), lengths.join(", ")),
            });
        }
        if let Some(&value) = self.values.iter().flatten().find(|value| !value.is_finite()) {
            return Err(TableError::NotFinite {
                attribute: "values",
                value,
            });
        }
        Ok(())
    }

    /// One index of a table group (`index_1` or `index_2`), checked to rise
    /// through two or more finite points. The table's values are not read.
    pub fn index(group: &Group, attribute: &'static str) -> Result<Vec<f64>, TableError> {
        let points = numbers(group, attribute)?.ok_or(TableError::Missing(attribute))?.concat();
        check_axis(attribute, &points)?;
        Ok(points)
    }

    /// A group `kind ("template") { index_1 ... values ... }`.
    pub fn to_group(&self, kind: &str, template: &str) -> Group {
        let list = |numbers: &[f64]| {
            let texts: Vec<String> = numbers.iter().map(|&number| format_number(number)).collect();
            Value::Quoted(texts.join(", "))
        };
        let mut group = Group::new(kind, vec![Value::quoted(template)]);
        group.push(Item::Complex {
            name: "index_1".to_string(),
            args: vec![list(&self.index_1)],
        });
        if !self.index_2.is_empty() {
            group.push(Item::Complex {
                name: "index_2".to_string(),
                args: vec![list(&self.index_2)],
            });
        }
        let rows = self.values.iter().map(|row| list(row)).collect();
        group.push(Item::Complex {
            name: "values".to_string(),
            args: rows,
        });
        group
    }

    /// Bilinear interpolation between the four entries around (x, y), x
    /// along index_1 and y along index_2, as OpenSTA does inside the grid.
    /// Points outside either index are refused rather than extrapolated.
    /// A 1-D table ignores y.
    pub fn lookup(&self, x: f64, y: f64) -> Result<f64, LookupError> {
        self.check()?;
        let (row, dx) = locate("index_1", &self.index_1, x)?;
        if self.index_2.is_empty() {
            let entries = &self.values[0];
            return Ok((1.0 - dx) * entries[row] + dx * entries[row + 1]);
        }
        let (column, dy) = locate("index_2", &self.index_2, y)?;

        let low = &self.values[row];
        let high = &self.values[row + 1];
        Ok((1.0 - dx) * (1.0 - dy) * low[column]
            + (1.0 - dx) * dy * low[column + 1]
            + dx * (1.0 - dy) * high[column]
            + dx * dy * high[column + 1])
    }
}

/// The interval of `axis` holding `value`, and the fraction of the way
/// across it.
fn locate(axis_name: &'static str, axis: &[f64], value: f64) -> Result<(usize, f64), LookupError> {
    if value.is_nan() {
        return Err(LookupError::NotANumber { axis: axis_name });
    }
    let (low, high) = (axis[0], axis[axis.len() - 1]);
    let slack = END_TOLERANCE * low.abs().max(high.abs());
    if value < low - slack || value > high + slack {
        return Err(LookupError::OutOfRange {
            axis: axis_name,
            value,
            low,
            high,
        });
    }

    let value = value.clamp(low, high);
    let interval = axis
        .partition_point(|&point| point <= value)
        .saturating_sub(1)
        .min(axis.len() - 2);
    let fraction = (value - axis[interval]) / (axis[interval + 1] - axis[interval]);
    Ok((interval, fraction))
}

fn check_axis(axis: &'static str, points: &[f64]) -> Result<(), TableError> {
    if points.len() < 2 {
        return Err(TableError::TooFewPoints {
            axis,
            count: points.len(),
        });
    }
    if let Some(&value) = points.iter().find(|point| !point.is_finite()) {
        return Err(TableError::NotFinite { attribute: axis, value });
    }
    for (position, pair) in points.windows(2).enumerate() {
        if pair[1] <= pair[0] {
            return Err(TableError::NotIncreasing {
                axis,
                position: position + 1,
                previous: pair[0],
                next: pair[1],
            });
        }
    }
    Ok(())
}

/// The numbers of a complex attribute, one list per argument, each
/// argument being a comma-separated list such as "0.01, 0.02".
pub(crate) fn numbers(group: &Group, attribute: &'static str) -> Result<Option<Vec<Vec<f64>>>, TableError> {
    let Some(args) = group.complex(attribute) else {
        return Ok(None);
    };
    let mut rows = Vec::with_capacity(args.len());
    for arg in args {
        let mut row = Vec::new();
        for word in arg.text().split(',') {
            let word = word.trim();
            let number = Value::unquoted(word).as_f64().ok_or_else(|| TableError::NotNumber {
                attribute,
                text: word.to_string(),
            })?;
            row.push(number);
        }
        rows.push(row);
    }
    Ok(Some(rows))
}

