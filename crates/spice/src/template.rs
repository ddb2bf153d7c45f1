// Deck templates

use crate::{io_error, Result, SpiceError};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

/// A deck template with `{{name}}` placeholders.
#[derive(Debug, Clone)]
pub struct Template {
    pub name: String,
    text: String,
}

impl Template {
    pub fn new(name: &str, text: &str) -> Template {
        Template { name: name.to_string(), text: text.to_string() }
    }

    pub fn load(path: &Path) -> Result<Template> {
        let text = std::fs::read_to_string(path).map_err(|error| io_error(path, error))?;
        Ok(Template::new(&path.display().to_string(), &text))
    }

    /// Placeholder names in order of first use.
    pub fn placeholders(&self) -> Result<Vec<String>> {
        let mut names = Vec::new();
        let mut rest = self.text.as_str();
        while let Some(start) = rest.find("{{") {
            let after = &rest[start + 2..];
            let end = after.find("}}").ok_or_else(|| self.error("unclosed {{"))?;
            let name = &after[..end];
            if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                return Err(self.error(&format!("bad placeholder {{{{{name}}}}}")));
            }
            if !names.iter().any(|n: &String| n == name) {
                names.push(name.to_string());
            }
            rest = &after[end + 2..];
        }
        Ok(names)
    }

    /// Fill every placeholder. A placeholder without a value, or a value
    /// that no placeholder takes, is an error.
    pub fn render(&self, values: &BTreeMap<String, String>) -> Result<String> {
        let names = self.placeholders()?;
        let used: BTreeSet<&str> = names.iter().map(String::as_str).collect();
        for name in &names {
            if !values.contains_key(name) {
                return Err(self.error(&format!("no value for {{{{{name}}}}}")));
            }
        }
        for name in values.keys() {
            if !used.contains(name.as_str()) {
                return Err(self.error(&format!("value {name} has no placeholder")));
            }
        }

        let mut out = String::with_capacity(self.text.len());
        let mut rest = self.text.as_str();
        while let Some(start) = rest.find("{{") {
            out.push_str(&rest[..start]);
            let after = &rest[start + 2..];
            let end = after.find("}}").expect("checked above");
            out.push_str(&values[&after[..end]]);
            rest = &after[end + 2..];
        }
        out.push_str(rest);
        Ok(out)
    }

    fn error(&self, message: &str) -> SpiceError {
        SpiceError::Template { template: self.name.clone(), message: message.to_string() }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn values(pairs: &[(&str, &str)]) -> BTreeMap<String, String> {
        pairs.iter().map(|(k, v)| (k.to_string(), v.to_string())).collect()
    }

    #[test]
    fn fills_every_placeholder() {
        let template = Template::new("t", "* {{title}}\nv1 a 0 {{vdd}}\n.param x={{vdd}}\n");
        let text = template.render(&values(&[("title", "probe"), ("vdd", "1.8")])).unwrap();
        assert_eq!(text, "* probe\nv1 a 0 1.8\n.param x=1.8\n");
    }

    #[test]
    fn missing_value_fails() {
        let template = Template::new("t", "* {{title}}\n{{body}}\n");
        let error = template.render(&values(&[("title", "x")])).unwrap_err();
        assert!(error.to_string().contains("no value for {{body}}"), "{error}");
    }

    #[test]
    fn unused_value_fails() {
        let template = Template::new("t", "* {{title}}\n");
        let error = template.render(&values(&[("title", "x"), ("vdd", "1.8")])).unwrap_err();
        assert!(error.to_string().contains("vdd"), "{error}");
    }

    #[test]
    fn garbled_placeholder_fails() {
        assert!(Template::new("t", "* {{title\n").render(&BTreeMap::new()).is_err());
        assert!(Template::new("t", "* {{ti tle}}\n").render(&BTreeMap::new()).is_err());
    }
}
